div bench -- div2 and divn at 7.0 GHz through two ratio changes, then a div2 frequency search
* ------------------------------------------------------------------------------
* div.sp  --  divider chain bench
* ------------------------------------------------------------------------------

.param fin    = 7.0e9
.param tin    = {1/fin}
.param tstop  = 30.5n

* load toggle times, each 1 ns after its p and bandin change
.param tload1 = 0.3n
.param tset2  = 7n
.param tload2 = 8n
.param tset3  = 17n
.param tload3 = 18n
.param tedge  = 20p

* junction geometry per fin, as the netlist step writes it on the cells
.param fin_area      = 918e-18
.param fin_perimeter = 68e-9

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Every supply ramps from 0 V and each run starts with uic, so the registers
* power up from the state the ramp leaves them in.
vsup     vdd    0  pwl(0 0 20p {vdd})
vsupd2   vdd2   0  pwl(0 0 20p {vdd})
vsupdn   vddn   0  pwl(0 0 20p {vdd})

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------
.include $ROOT/build/netlist/drivers.spice

* inverter of any size, for the copy of the oscillator output stage and the loads
.subckt divbench_inv a y vdd np=2 nn=2
Np y a vdd vdd pmos_lvt l=20n nfin={np} asej={np*fin_area} adej={np*fin_area}
+  psej={np*fin_perimeter} pdej={np*fin_perimeter}
Nn y a 0   0   nmos_lvt l=20n nfin={nn} asej={nn*fin_area} adej={nn*fin_area}
+  psej={nn*fin_perimeter} pdej={nn*fin_perimeter}
.ends

* oscillator output stage, as in the vco: ring tap, level restorer, output
vclk   clka 0 pulse(0 {vdd} 0 {0.2*tin} {0.2*tin} {0.3*tin} {tin})
xtap   clka clkb vdd divbench_inv np=4 nn=1
xlvl   clkb clkc vdd divbench_inv np=5 nn=1
xout   clkc clk  vdd divbench_inv np=3 nn=4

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
xdp2   p2a  p2 vdd 0 drive
xdp1   p1a  p1 vdd 0 drive
xdp0   p0a  p0 vdd 0 drive
xdb3   bi3a bandin3 vdd 0 drive
xdb2   bi2a bandin2 vdd 0 drive
xdb1   bi1a bandin1 vdd 0 drive
xdb0   bi0a bandin0 vdd 0 drive
xdld   lda  load vdd 0 drive

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------
xdiv2  vdd2 0 clk half div2
xdivn  vddn 0 half p2 p1 p0 bandin3 bandin2 bandin1 bandin0 load band3 band2 band1 band0 fb divn

* output buffer input on the oscillator net
xbufin clk clkbuf vdd divbench_inv np=1 nn=1

* detector input stand-in and oscillator band inputs
xfb1   fb  fbb  vdd divbench_inv np=2 nn=2
xfb2   fbb fbbb vdd divbench_inv np=2 nn=2
cb3    band3 0 1f
cb2    band2 0 1f
cb1    band1 0 1f
cb0    band0 0 1f

* wire loads on the nets between blocks, which no cell netlist owns
cwclk  clk   0 {0.15f*wl}
cwhalf half  0 {0.15f*wl}
cwfb   fb    0 {0.15f*wl}
cwb3   band3 0 {0.15f*wl}
cwb2   band2 0 {0.15f*wl}
cwb1   band1 0 {0.15f*wl}
cwb0   band0 0 {0.15f*wl}

.save v(vdd) v(vdd2) v(clk) v(half) v(fb) v(load) v(band3) v(band2) v(band1) v(band0)
+     i(vsupd2) i(vsupdn)
.options method=trap
.tran 1p {tstop} uic

.control
set num_threads=1

* search state, kept in the constant plot across the runs
let fpass  = 0
let ffail  = 0
let fpoint = 16e9
let points = 0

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
* Shortest high time, shortest and longest period after the first load
* ------------------------------------------------------------------------------
* The window opens 1.5 ns before the second toggle. The first copy lands by
* 6.1 ns from any power-up count, so only the two changes are inside it. A
* missing fb pulse shows as a period above 28 input periods.
let shortok = 0
if tload2 > 0 & nedge > 3
  let shortok = 1
  let minper = 1
  let maxper = 0
  let minhigh = 1
  let i = 0
  while i < nedge-1
    if fbrise[i] > tload2-1.5e-9
      let per = fbrise[i+1]-fbrise[i]
      if per < minper
        let minper = per
      end
      if per > maxper
        let maxper = per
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
* Figures at 7.0 GHz
* ------------------------------------------------------------------------------
if tw0 > 0
  echo "fb_period_ns = $&fbper"
end
if shortok = 1
  let minperns = minper*1e9
  let maxperns = maxper*1e9
  let minhighns = minhigh*1e9
  echo "fb_min_period_ns = $&minperns"
  echo "fb_max_period_ns = $&maxperns"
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
destroy all

* ------------------------------------------------------------------------------
* div2 frequency search
* ------------------------------------------------------------------------------
* Each point is a fresh power-up at one input frequency. From the eighth input
* edge on, 16 output periods must each last two input periods within 5 % and
* swing past 10 % and 90 % of the supply. The step is x1.8 until the result
* changes, then bisection on a log scale to 2.5 %. Above 20 GHz the time step
* shrinks to keep 50 steps a cycle.
while points < 14
  alterparam fin = $&fpoint
  reset
  let tpoint = 46/fpoint
  let tstep = min(1e-12, 0.02/fpoint)
  tran $&tstep $&tpoint uic

  let tcycle = 1/fpoint
  let vtop = v(vdd2)[length(v(vdd2))-1]
  let vhalf = 0.5*vtop
  let good = 0
  let tstart = -1
  meas tran tstart when v(clk)=vhalf rise=8
  if tstart > 0
    let good = 1
    let tprev = -1
    meas tran tprev when v(half)=vhalf rise=1 td=$&tstart
    let edge = 2
    while edge <= 17
      let tnext = -1
      meas tran tnext when v(half)=vhalf rise=$&edge td=$&tstart
      if tprev < 0 | tnext < 0
        let good = 0
        break
      end
      if abs(tnext - tprev - 2*tcycle) > 0.1*tcycle
        let good = 0
        break
      end
      let swingtop = -1
      let swingbottom = 1
      meas tran swingtop max v(half) from=$&tprev to=$&tnext
      meas tran swingbottom min v(half) from=$&tprev to=$&tnext
      if swingtop < 0.9*vtop | swingbottom > 0.1*vtop
        let good = 0
        break
      end
      let tprev = tnext
      let edge = edge + 1
    end
  end
  let pointghz = fpoint/1e9
  echo "div2 search point $&pointghz GHz, divides $&good"

  if good = 1
    let fpass = fpoint
  else
    if ffail = 0 | fpoint < ffail
      let ffail = fpoint
    end
  end
  let points = points + 1
  if fpass > 0 & ffail > 0
    if ffail/fpass < 1.025
      break
    end
    let fpoint = sqrt(fpass*ffail)
  else
    if fpass > 0
      let fpoint = 1.8*fpoint
    else
      let fpoint = fpoint/1.8
    end
    if fpoint > 100e9 | fpoint < 2e9
      break
    end
  end
  destroy all
end

if fpass > 0 & ffail > 0
  if ffail/fpass < 1.025
    let fmaxghz = fpass/1e9
    echo "div2_fmax_ghz = $&fmaxghz"
  end
end
.endc
.end
