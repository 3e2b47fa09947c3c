pfd bench
* ------------------------------------------------------------------------------
* pfd.sp  --  detector blind zone and pump gain curve
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sweep parameters
* ------------------------------------------------------------------------------
.param period = 4n
.param start  = 0.2n
.param dref   = 0
.param dfb    = 0
.param pc     = 1
.param upset  = 1
.param dnset  = 1
.param pump   = 1
.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
vsup    vdd    0  {vdd}
vsuppfd vddpfd 0  {vdd}
vsupcp  vddcp  0  {vdd}
vmode   pc_en  0  {pc*vdd}
venable cp_en  0  {vdd}
vpreset vset   0  0

* ------------------------------------------------------------------------------
* Clocks, ideal pulses squared up by two inverters each
* ------------------------------------------------------------------------------
.subckt pfdbench_inv a y vdd
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a 0   0   nmos_lvt l=20n nfin=2
.ends

* Edges take 15.25 ps and the falling edge starts 3 ps before half a period. No
* breakpoint of one source then lands within rounding of one of the other at a
* gap on the 0.5 ps grid of the search. Coinciding breakpoints stopped the
* transient at ff.
vrefsrc refsrc 0 pulse(0 {vdd} {start+dref} 15.25p 15.25p {period/2-18.25p} {period})
vfbsrc  fbsrc  0 pulse(0 {vdd} {start+dfb}  15.25p 15.25p {period/2-18.25p} {period})
xref1   refsrc ref1 vdd pfdbench_inv
xref2   ref1   ref  vdd pfdbench_inv
xfb1    fbsrc  fb1  vdd pfdbench_inv
xfb2    fb1    fb   vdd pfdbench_inv

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
xpfd  vddpfd 0 ref fb pc_en up upb dn dnb pfd

* Each run starts from a known detector state. upset = 0 (dnset = 0) leaves up
* (dn) asserted, the state a leading edge leaves, so a point near 2 pi needs one
* cycle only. The node names are those of xschem/cells/pfd.sch.
.ic v(xpfd.u1u)={upset*vdd} v(xpfd.u1d)={dnset*vdd} v(xpfd.t1u)={vdd} v(xpfd.t1d)={vdd} v(xpfd.rst)=0

* ------------------------------------------------------------------------------
* Pump load, real or equal
* ------------------------------------------------------------------------------
.if (pump == 1)
xcp   vddcp  0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp
xbias vddcp  0 ibias iref vmid vthl vthh bias
nibias ibias ibias 0 0 nmos_lvt l=40n nfin=4

* The control node is held at mid-supply, so the current of vctlhold is the pump
* output. Each hold source sits behind 10 ohm (under 1 mV at full pump current),
* because a source straight on the pump nodes stopped the transient at its first
* steps.
vctlhold vctlsrc 0 {0.5*vdd}
rctlhold vctl vctlsrc 10
vc1hold  vc1src  0 {0.5*vdd}
rc1hold  vc1  vc1src  10
.else
* The blind zone is set by the detector's own timing, so the search runs without
* the pump. Each output drives a copy of the pump's input gate for it (same
* devices and fins, enable held on) and that gate drives a copy of its steering
* switch gate. The load and its Miller swing are then those of xschem/cells/cp.sch.
.subckt pfdbench_nand a y vdd
Npa  y   a   vdd vdd pmos_lvt l=20n nfin=6
Npe  y   vdd vdd vdd pmos_lvt l=20n nfin=6
Nna  y   a   mid 0   nmos_lvt l=20n nfin=6
Nne  mid vdd 0   0   nmos_lvt l=20n nfin=6
.ends
.subckt pfdbench_nor a y vdd
Npa  mid a   vdd vdd pmos_lvt l=20n nfin=8
Npe  y   0   mid vdd pmos_lvt l=20n nfin=8
Nna  y   a   0   0   nmos_lvt l=20n nfin=4
Nne  y   0   0   0   nmos_lvt l=20n nfin=4
.ends

vhalf half 0 {0.5*vdd}
xgateup  up  swup  vddcp pfdbench_nand
xgateupb upb swupd vddcp pfdbench_nor
xgatedn  dn  swdnd vddcp pfdbench_nand
xgatednb dnb swdn  vddcp pfdbench_nor
nswup  half swup  vddcp vddcp pmos_lvt l=20n nfin=32
nswupd half swupd vddcp vddcp pmos_lvt l=20n nfin=32
nswdn  half swdn  0     0     nmos_lvt l=20n nfin=16
nswdnd half swdnd 0     0     nmos_lvt l=20n nfin=16
.endif

* abstol is 10 pA. At the default 1 pA the pump's wide devices took some 20
* Newton iterations a step, and 10 pA to 1 nA all gave the same pump current.
.options method=trap abstol=1e-11
.tran 0.5p 4.15n 0 0.5p

.control
let supplyv = vsupply
let half = supplyv / 2
let period = 4e-9
let begin = 0.2e-9
let invalid = -1e30

* Gain runs take 1 ps, which moved the gain points by under 0.01 uA against
* 0.5 ps at tt. Blind zone runs keep 0.5 ps, because 1 ps moved one side by a
* bisection step.
let gainstep = 1e-12
let blindstep = 0.5e-12

* ------------------------------------------------------------------------------
* Gain curve and detector timing, real pump
* ------------------------------------------------------------------------------
* phase in degrees, fb behind ref, negative when fb leads
let degrees = vector(9)
let degrees[0] = -270
let degrees[1] = -180
let degrees[2] = -90
let degrees[3] = -20
let degrees[4] = 0
let degrees[5] = 20
let degrees[6] = 90
let degrees[7] = 180
let degrees[8] = 270
let gains = vector(9) * 0 + invalid
let tdvalue = -1
let tresvalue = -1
let pulsevalue = -1
let power = -1

alterparam pump = 1
alterparam pc = 1
alterparam upset = 1
alterparam dnset = 1
let index = 0
while index < 9
  let lag = abs(degrees[index]) / 360 * period
  if degrees[index] < 0
    alterparam dref = $&lag
    alterparam dfb = 0
  else
    alterparam dref = 0
    alterparam dfb = $&lag
  end
  reset
  tran $&gainstep 4.15n 0 $&gainstep
  let pumpmean = invalid
  meas tran pumpmean avg i(vctlhold) from=0.1n to=4.1n
  let stop = time[length(time) - 1]
  if stop > 4.1e-9
    let gains[index] = pumpmean
  end
  if degrees[index] = 0
    if stop > 4.1e-9
      let tdrun = -1
      let tresrun = -1
      let pulserun = -1
      let supply = 1
      meas tran tdrun trig v(ref) val=$&half rise=1 targ v(xpfd.refd) val=$&half rise=1
      meas tran tresrun trig v(ref) val=$&half rise=1 targ v(xpfd.rst) val=$&half fall=1
      meas tran pulserun trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
      meas tran supply avg i(vsuppfd) from=0.1n to=4.1n
      let tdvalue = tdrun
      let tresvalue = tresrun
      let pulsevalue = pulserun
      let power = -supply * supplyv
    end
  end
  destroy all
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Blind zone, both sides and both modes, equal load
* ------------------------------------------------------------------------------
* gap is the distance of the later edge from 2 pi. The first edge clears the
* pending output and the later one must set it again. A point passes when the
* right output holds its state 0.5 ns after the later edge. This gives the same
* verdict as half of the ideal pump charge over a whole cycle, because no rising
* edge comes before the next period. Coarse 8 ps steps from near delta bracket the edge,
* then bisection narrows it to 0.5 ps. The blind zone is the largest gap that
* fails.
alterparam pump = 0
let first = 2e-12 * floor((tresvalue - tdvalue) / 2e-12 + 0.5)
if first < 2e-12
  let first = 2e-12
end
let blind = vector(4) * 0 - 1
let usable = 0
if tdvalue > 0
  if tresvalue > 0
    let usable = 1
  end
end
let item = 0
while item < 4 * usable
  let mode = 1 - floor(item / 2)
  let side = item - 2 * floor(item / 2)
  alterparam pc = $&mode
  if side = 0
    alterparam upset = 0
    alterparam dnset = 1
  else
    alterparam upset = 1
    alterparam dnset = 0
  end
  let good = -1
  let bad = -1
  let broken = 0
  let gap = first
  let runs = 0
  while runs < 20
    if side = 0
      * fb lags ref by nearly a period: fb resets the pending up, ref follows by gap
      alterparam dfb = 0
      alterparam dref = $&gap
    else
      alterparam dref = 0
      alterparam dfb = $&gap
    end
    let finish = begin + gap + 0.5e-9
    let last = 0
    let stop = 0
    let held = 0
    reset
    tran $&blindstep $&finish 0 $&blindstep
    let last = length(time) - 1
    let stop = time[last]
    if side = 0
      let held = (v(up)[last] - v(dn)[last]) / supplyv
    else
      let held = (v(dn)[last] - v(up)[last]) / supplyv
    end
    destroy all
    let runs = runs + 1
    if stop < finish - 1e-12
      let broken = 1
      break
    end
    if held < 0.5
      let bad = gap
    else
      let good = gap
    end
    if good < 0
      let gap = gap + 8e-12
    else
      if bad < 0
        let gap = gap - 8e-12
      else
        if good - bad < 0.6e-12
          break
        end
        let gap = (good + bad) / 2
      end
    end
    if gap < 0.4e-12
      break
    end
    if gap > 100e-12
      break
    end
  end
  if broken = 0
    if good > 0
      if bad > 0
        if good - bad < 0.6e-12
          let blind[item] = bad
        end
      end
    end
  end
  let item = item + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if blind[0] > 0
  if blind[1] > 0
    let value = blind[0] * 1e12
    echo "blind_fast_lag_ps = $&value"
    let value = blind[1] * 1e12
    echo "blind_fast_lead_ps = $&value"
    let value = blind[0] * 1e12
    if blind[1] > blind[0]
      let value = blind[1] * 1e12
    end
    echo "blind_fast_ps = $&value"
  end
end
if blind[2] > 0
  if blind[3] > 0
    let value = blind[2] * 1e12
    echo "blind_fallback_lag_ps = $&value"
    let value = blind[3] * 1e12
    echo "blind_fallback_lead_ps = $&value"
    let value = blind[2] * 1e12
    if blind[3] > blind[2]
      let value = blind[3] * 1e12
    end
    echo "blind_fallback_ps = $&value"
  end
end

* pump current in uA
let index = 0
while index < 9
  if gains[index] > invalid
    let value = gains[index] * 1e6
    let angle = abs(degrees[index])
    if degrees[index] < -99
      echo "gain_m$&angle = $&value"
    end
    if degrees[index] < 0
      if degrees[index] > -100
        echo "gain_m0$&angle = $&value"
      end
    end
    if degrees[index] > 0
      if degrees[index] < 100
        echo "gain_p0$&angle = $&value"
      end
    end
    if degrees[index] > 99
      echo "gain_p$&angle = $&value"
    end
  end
  let index = index + 1
end

* zero crossing, on the line through the +-20 degree points
if gains[3] > invalid
  if gains[4] > invalid
    if gains[5] > invalid
      let slope = (gains[5] - gains[3]) / (40 / 360 * period)
      if slope > 0
        let value = -gains[4] / slope * 1e12
        echo "static_offset_ps = $&value"
      end
    end
  end
end

if tdvalue > 0
  if tresvalue > 0
    let value = tdvalue * 1e12
    echo "td_ps = $&value"
    let value = tresvalue * 1e12
    echo "tres_ps = $&value"
    let value = (tresvalue - tdvalue) * 1e12
    echo "delta_ps = $&value"
  end
end
if pulsevalue > 0
  let value = pulsevalue * 1e12
  echo "pulse_ps = $&value"
end
if power > 0
  let value = power * 1e6
  echo "pfd_power_uw = $&value"
end
.endc
.end
