div bench -- div2 at 8.3 GHz, div2 and divn at 7.0 GHz with two ratio changes
* ------------------------------------------------------------------------------
* div.sp  --  divider chain bench
* ------------------------------------------------------------------------------

.param fhigh  = 8.3e9
.param ftop   = 7.0e9
.param thigh  = {1/fhigh}
.param ttop   = {1/ftop}
.param tstop  = 30.5n

* load toggle times, each 1 ns after its p and bandin change
.param tload1 = 0.3n
.param tset2  = 7n
.param tload2 = 8n
.param tset3  = 17n
.param tload3 = 18n
.param tedge  = 20p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Every supply ramps from 0 V and the run starts with uic, so the registers
* power up from the state the ramp leaves them in.
vsup     vdd    0  pwl(0 0 20p {vdd})
vsupd2h  vdd2h  0  pwl(0 0 20p {vdd})
vsupd2   vdd2   0  pwl(0 0 20p {vdd})
vsupdn   vddn   0  pwl(0 0 20p {vdd})

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
.subckt divbench_inv a y vdd n=2
Np y a vdd vdd pmos_lvt l=20n nfin={n}
Nn y a 0   0   nmos_lvt l=20n nfin={n}
.ends
.subckt divbench_drv a y vdd
x1 a m vdd divbench_inv n=2
x2 m y vdd divbench_inv n=4
.ends

* oscillator-like clocks
vclkh  clkha 0 pulse(0 {vdd} 0 {0.2*thigh} {0.2*thigh} {0.3*thigh} {thigh})
vclk   clka  0 pulse(0 {vdd} 0 {0.2*ttop}  {0.2*ttop}  {0.3*ttop}  {ttop})
xclkh  clkha clkh vdd divbench_drv
xclk   clka  clk  vdd divbench_drv

* ratio, band and load from the reference-domain logic
* N 28 and band 1010, then N 14 and band 0101, then N 28 and band 1010 again
vp2    p2a  0 pwl(0 {vdd} {tset2} {vdd} {tset2+tedge} 0 {tset3} 0 {tset3+tedge} {vdd})
vp1    p1a  0 pwl(0 {vdd} {tset2} {vdd} {tset2+tedge} 0 {tset3} 0 {tset3+tedge} {vdd})
vp0    p0a  0 pwl(0 {vdd} {tset2} {vdd} {tset2+tedge} 0 {tset3} 0 {tset3+tedge} {vdd})
vbin3  bi3a 0 pwl(0 {vdd} {tset2} {vdd} {tset2+tedge} 0 {tset3} 0 {tset3+tedge} {vdd})
vbin2  bi2a 0 pwl(0 0 {tset2} 0 {tset2+tedge} {vdd} {tset3} {vdd} {tset3+tedge} 0)
vbin1  bi1a 0 pwl(0 {vdd} {tset2} {vdd} {tset2+tedge} 0 {tset3} 0 {tset3+tedge} {vdd})
vbin0  bi0a 0 pwl(0 0 {tset2} 0 {tset2+tedge} {vdd} {tset3} {vdd} {tset3+tedge} 0)
vload  lda  0 pwl(0 0 {tload1} 0 {tload1+tedge} {vdd} {tload2} {vdd} {tload2+tedge} 0
+                 {tload3} 0 {tload3+tedge} {vdd})
xdp2   p2a  p2      vdd divbench_drv
xdp1   p1a  p1      vdd divbench_drv
xdp0   p0a  p0      vdd divbench_drv
xdb3   bi3a bandin3 vdd divbench_drv
xdb2   bi2a bandin2 vdd divbench_drv
xdb1   bi1a bandin1 vdd divbench_drv
xdb0   bi0a bandin0 vdd divbench_drv
xdld   lda  load    vdd divbench_drv

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------
* div2 alone at 8.3 GHz, loaded by a copy of the divn clock input inverter
xdiv2h vdd2h 0 clkh outh div2
xloadh outh outhb vdd divbench_inv n=2

* div2 into divn at 7.0 GHz
xdiv2  vdd2 0 clk dclk div2
xdivn  vddn 0 dclk p2 p1 p0 bandin3 bandin2 bandin1 bandin0 load band3 band2 band1 band0 fb divn

* detector input stand-in and oscillator band inputs
xfb1   fb  fbb  vdd divbench_inv n=2
xfb2   fbb fbbb vdd divbench_inv n=2
cb3    band3 0 1f
cb2    band2 0 1f
cb1    band1 0 1f
cb0    band0 0 1f

* wire loads on the nets between blocks, which no cell netlist owns
cwclkh clkh  0 {0.15f*wl}
cwouth outh  0 {0.15f*wl}
cwclk  clk   0 {0.15f*wl}
cwdclk dclk  0 {0.15f*wl}
cwfb   fb    0 {0.15f*wl}
cwb3   band3 0 {0.15f*wl}
cwb2   band2 0 {0.15f*wl}
cwb1   band1 0 {0.15f*wl}
cwb0   band0 0 {0.15f*wl}

.options method=trap
.tran 1p {tstop} uic

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
* Levels and periods
* ------------------------------------------------------------------------------
let vsup = v(vdd)[length(v(vdd))-1]
let vmid = 0.5*vsup
let tin = -1
let tin0 = -1
let tin1 = -1
meas tran tin0 when v(clk)=vmid rise=2
meas tran tin1 when v(clk)=vmid rise=42
if tin0 > 0 & tin1 > 0
  let tin = (tin1-tin0)/40
end

* ------------------------------------------------------------------------------
* div2 alone at 8.3 GHz
* ------------------------------------------------------------------------------
* Output rising edges are counted over 40 input periods, so a lost or extra
* edge moves the count away from 20.
let ta = -1
let tb = -1
meas tran ta when v(clkh)=vmid rise=8
meas tran tb when v(clkh)=vmid rise=48
if ta > 0 & tb > 0
  let count = 0
  let k = 1
  while k <= 40
    let te = -1
    meas tran te when v(outh)=vmid rise=$&k td=$&ta
    if te < 0 | te >= tb
      break
    end
    let count = count + 1
    let k = k + 1
  end
  let outmin = 1
  let outmax = -1
  meas tran outmin min v(outh) from=$&ta to=$&tb
  meas tran outmax max v(outh) from=$&ta to=$&tb
  let div2ok = 0
  if count = 20 & outmax > 0.9*vsup & outmin < 0.1*vsup
    let div2ok = 1
  end
  echo "div2_edges = $&count"
  echo "div2_ok = $&div2ok"
end

* ------------------------------------------------------------------------------
* fb edges
* ------------------------------------------------------------------------------
let nedge = 0
let fbrise = vector(40)*0
let fbfall = vector(40)*0
let lastrise = -1
let lastfall = -1
meas tran lastrise when v(fb)=vmid rise=last
meas tran lastfall when v(fb)=vmid fall=last
let k = 1
while k <= 40 & lastrise > 0
  let te = -1
  meas tran te when v(fb)=vmid rise=$&k
  let tf = -1
  if te < lastfall
    meas tran tf when v(fb)=vmid fall=1 td=$&te
  end
  let fbrise[nedge] = te
  let fbfall[nedge] = tf
  let nedge = nedge + 1
  if te >= lastrise
    break
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Ratio changes
* ------------------------------------------------------------------------------
let tload2 = -1
let tload3 = -1
meas tran tload2 when v(load)=vmid fall=1
meas tran tload3 when v(load)=vmid rise=2
let changes = vector(2)*0 - 1
let lagworst = -1
let samecycle = 1
let c = 0
while c < 2
  if c = 0
    let tl = tload2
    echo "fb periods around 28 -> 14 (ns):"
  else
    let tl = tload3
    echo "fb periods around 14 -> 28 (ns):"
  end
  let tband = vector(4)*0 - 1
  if tl > 0
    meas tran tb3 when v(band3)=vmid cross=1 td=$&tl
    meas tran tb2 when v(band2)=vmid cross=1 td=$&tl
    meas tran tb1 when v(band1)=vmid cross=1 td=$&tl
    meas tran tb0 when v(band0)=vmid cross=1 td=$&tl
    let tband[0] = tb3
    let tband[1] = tb2
    let tband[2] = tb1
    let tband[3] = tb0
  end
  let j = -1
  let dist = 1
  let i = 0
  while i < nedge
    if abs(fbrise[i]-tband[0]) < dist
      let dist = abs(fbrise[i]-tband[0])
      let j = i
    end
    let i = i + 1
  end
  if j >= 2 & j <= nedge-3 & vecmin(tband) > tl & tl > 0 & tin > 0
    let changes[c] = j
    let i = j-2
    while i <= j+1
      let per = (fbrise[i+1]-fbrise[i])*1e9
      if i = j
        echo "  from the band change:  $&per"
      else
        echo "                         $&per"
      end
      let i = i + 1
    end
    let lag = vecmax(abs(tband-fbrise[j]))
    if lag > lagworst
      let lagworst = lag
    end
    let before = (fbrise[j]-fbrise[j-1])/tin
    let after = (fbrise[j+1]-fbrise[j])/tin
    if c = 0
      let nold = 28
      let nnew = 14
    else
      let nold = 14
      let nnew = 28
    end
    if abs(before-nold) > 0.25 | abs(after-nnew) > 0.25 | lag > tin
      let samecycle = 0
    end
  else
    let samecycle = 0
  end
  let c = c + 1
end

* ------------------------------------------------------------------------------
* Shortest high time and period after the first load
* ------------------------------------------------------------------------------
* The window opens 1.5 ns before the second toggle. The first copy lands by
* 6.1 ns from any power-up count, so only the two changes are inside it.
let shortok = 0
if tload2 > 0 & nedge > 3
  let shortok = 1
  let minper = 1
  let minhigh = 1
  let i = 0
  while i < nedge-1
    if fbrise[i] > tload2-1.5e-9
      let per = fbrise[i+1]-fbrise[i]
      if per < minper
        let minper = per
      end
      if fbfall[i] > fbrise[i] & fbfall[i] < fbrise[i+1]
        let high = fbfall[i]-fbrise[i]
        if high < minhigh
          let minhigh = high
        end
      else
        let shortok = 0
      end
    end
    let i = i + 1
  end
end

* ------------------------------------------------------------------------------
* Period and power at N = 28, last two fb periods
* ------------------------------------------------------------------------------
let tw0 = -1
let tw1 = -1
if changes[1] >= 0 & nedge-1-changes[1] >= 2
  let tw0 = fbrise[nedge-3]
  let tw1 = fbrise[nedge-1]
  let fbper = (tw1-tw0)/2*1e9
  let pdiv2 = -i(vsupd2)*v(vdd)
  let pdivn = -i(vsupdn)*v(vdd)
  meas tran pdiv2avg avg pdiv2 from=$&tw0 to=$&tw1
  meas tran pdivnavg avg pdivn from=$&tw0 to=$&tw1
  let pdiv2mw = pdiv2avg*1e3
  let pdivnmw = pdivnavg*1e3
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if tw0 > 0
  echo "fb_period_ns = $&fbper"
end
if shortok = 1
  let minperns = minper*1e9
  let minhighns = minhigh*1e9
  echo "fb_min_period_ns = $&minperns"
  echo "fb_min_high_ns = $&minhighns"
end
if changes[0] >= 0 & changes[1] >= 0
  let lagps = lagworst*1e12
  echo "band_lag_ps = $&lagps"
  echo "band_same_cycle = $&samecycle"
end
if tw0 > 0
  echo "div2_power_mw = $&pdiv2mw"
  echo "divn_power_mw = $&pdivnmw"
end
.endc
.end
