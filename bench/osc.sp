osc bench -- vco tuning curves, all 16 bands at both ends of the control window
* ------------------------------------------------------------------------------
* osc.sp  --  oscillator tuning bench
* ------------------------------------------------------------------------------

.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The vco has its own source so that its power excludes the loads and the
* bias stand-in.
vvco   vdd   0  {vdd}
vload  vddl  0  {vdd}
vbias  vddb  0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vctl   vctl   0  {0.5*vdd}
vb3    band3  0  0
vb2    band2  0  0
vb1    band1  0  0
vb0    band0  0  0

* Bias block stand-in, about 10 uA into the vco's diode. The resistor is
* written without rfac because the bias block's ibias follows 1/(mu Cox R^2)
* (x1.10 at ss, x0.95 at ff), which a plain resistor to vdd tied to rfac would
* move the wrong way.
rbias  vddb  ibias  33k

* ------------------------------------------------------------------------------
* Oscillator and its loads
* ------------------------------------------------------------------------------
xvco   vdd  0  vctl  band3 band2 band1 band0  ibias  out  vco

xdiv   vddl  0  out  div_out  div2
xbuf   vddl  0  out  vddl  clk  buf
cdiv   div_out  0  1f
cclk   clk      0  20f

* Kick the ring out of its metastable point. The run starts with uic, so every
* other node ramps from 0 V and the first nanosecond is not measured.
.ic v(xvco.r0)=0 v(xvco.r1)={vdd}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

let vlo    = 0.25*vsup
let vhi    = 0.75*vsup
let vmid   = 0.5*vsup
let vhalf  = 0.5*vsup
let settle = 1n
let cycles = 8
let rlast  = cycles + 2

let flo    = vector(16)*0 - 1
let fhi    = vector(16)*0 - 1
let plo    = vector(16)*0 - 1
let phi    = vector(16)*0 - 1
let tper   = 100p
let ok     = 1
echo "# band  vctl_v  freq_ghz" > osc_points.txt

* one point: band and vctl in, freq (GHz) and power (mW) out, -1 when missing
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($band/8)
  let b2 = floor($band/4) - 2*floor($band/8)
  let b1 = floor($band/2) - 2*floor($band/4)
  let b0 = $band - 2*floor($band/2)
  alter vb3 dc = b3*vsup
  alter vb2 dc = b2*vsup
  alter vb1 dc = b1*vsup
  alter vb0 dc = b0*vsup

  * high end first, so the next point is never much slower than the last
  foreach side 1 0
    if $side = 1
      let vc = vhi
    else
      let vc = vlo
    end
    alter vctl dc = vc

    * The window allows for a period 1.5 times the last one. A point that still
    * ends before its last edge is run once more, twice as long.
    let freq    = -1
    let pwr     = -1
    let stretch = 1.6
    let tries   = 0
    while tries < 2
      let tstop  = settle + stretch*(cycles + 2)*tper
      let tfirst = -1
      let tlast  = -1
      let ivco   = 0
      tran 1p $&tstop 0 1p uic
      meas tran tfirst when v(out)=$&vhalf td=$&settle rise=2
      meas tran tlast  when v(out)=$&vhalf td=$&settle rise=$&rlast
      if tfirst > 0
        if tlast > tfirst
          meas tran ivco avg i(vvco) from=$&tfirst to=$&tlast
          let tper = (tlast - tfirst)/cycles
          let freq = 1e-9/tper
          let pwr  = -ivco*vsup*1e3
        end
      end
      destroy all
      if freq > 0
        break
      end
      let stretch = 2*stretch
      let tries   = tries + 1
    end

    if freq < 0
      let ok = 0
      echo "point band $band vctl $&vc failed"
    else
      echo "$band $&vc $&freq" >> osc_points.txt
    end
    if $side = 1
      let fhi[$band] = freq
      let phi[$band] = pwr
    else
      let flo[$band] = freq
      let plo[$band] = pwr
    end
  end
end

* ------------------------------------------------------------------------------
* Range, overlap and gain per band
* ------------------------------------------------------------------------------
if flo[15] > 0
  let fmin = flo[15]
  echo "fmin_ghz = $&fmin"
end
if fhi[0] > 0
  let fmax = fhi[0]
  echo "fmax_ghz = $&fmax"
end

* overlap of band k+1 (slower) with band k, as a share of band k+1's span
if ok > 0
  let overlap_min = 1e9
  foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let next = $band + 1
    let share = 100*(fhi[next] - flo[$band])/(fhi[next] - flo[next])
    if share < overlap_min
      let overlap_min = share
    end
  end
  echo "overlap_min_pct = $&overlap_min"
end

let best = -1
let best_err = 1e9
let pmax = -1
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if flo[$band] > 0
    if fhi[$band] > 0
      let kvco = (fhi[$band] - flo[$band])/(vhi - vlo)
      if $band < 10
        echo "kvco_b0$band = $&kvco"
      else
        echo "kvco_b$band = $&kvco"
      end
      let err = abs(0.5*(fhi[$band] + flo[$band]) - 7)
      if err < best_err
        let best_err = err
        let best = $band
      end
      if phi[$band] > pmax
        let pmax = phi[$band]
      end
    end
  end
end
if ok > 0
  echo "vco_power_max_mw = $&pmax"
end

* ------------------------------------------------------------------------------
* Gain and power at 7 GHz
* ------------------------------------------------------------------------------
* The band whose window centre lies nearest 7 GHz is run again at vmid +- 5 %
* of vdd, and the local slope is its gain.
if best >= 0
  let b3 = floor(best/8)
  let b2 = floor(best/4) - 2*floor(best/8)
  let b1 = floor(best/2) - 2*floor(best/4)
  let b0 = best - 2*floor(best/2)
  alter vb3 dc = b3*vsup
  alter vb2 dc = b2*vsup
  alter vb1 dc = b1*vsup
  alter vb0 dc = b0*vsup
  let fnear = vector(2)*0 - 1
  let pnear = vector(2)*0 - 1
  let vstep = 0.05*vsup
  let tper = 1e-9/(0.5*(fhi[best] + flo[best]))
  foreach side 0 1
    let vc = vmid + (2*$side - 1)*vstep
    alter vctl dc = vc
    let tstop = settle + 1.6*(cycles + 2)*tper
    let tfirst = -1
    let tlast  = -1
    let ivco   = 0
    tran 1p $&tstop 0 1p uic
    meas tran tfirst when v(out)=$&vhalf td=$&settle rise=2
    meas tran tlast  when v(out)=$&vhalf td=$&settle rise=$&rlast
    if tfirst > 0
      if tlast > tfirst
        meas tran ivco avg i(vvco) from=$&tfirst to=$&tlast
        let fnear[$side] = cycles*1e-9/(tlast - tfirst)
        let pnear[$side] = -ivco*vsup*1e3
      end
    end
    destroy all
  end
  if fnear[0] > 0
    if fnear[1] > 0
      let kvco7 = (fnear[1] - fnear[0])/(2*vstep)
      let f7 = 0.5*(fnear[0] + fnear[1])
      let p7 = 0.5*(pnear[0] + pnear[1])
      echo "band_7g = $&best"
      echo "f_7g_ghz = $&f7"
      echo "kvco_7g_ghz_per_v = $&kvco7"
      echo "vco_power_mw = $&p7"
    end
  end
end
.endc
.end
