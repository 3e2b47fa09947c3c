pfd bench
* ------------------------------------------------------------------------------
* pfd.sp  --  detector and pump phase sweep, blind zone
* ------------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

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

* Edges take 15 ps and the high time is 3 ps short of half a period, so no edge
* of one source lands within rounding of an edge of the other at any even-ps gap.
* Coinciding breakpoints stopped the transient at ff.
vrefsrc refsrc 0 pulse(0 {vdd} {start+dref} 15p 15p {period/2-18p} {period})
vfbsrc  fbsrc  0 pulse(0 {vdd} {start+dfb}  15p 15p {period/2-18p} {period})
xref1   refsrc ref1 vdd pfdbench_inv
xref2   ref1   ref  vdd pfdbench_inv
xfb1    fbsrc  fb1  vdd pfdbench_inv
xfb2    fb1    fb   vdd pfdbench_inv

* ------------------------------------------------------------------------------
* Detector, pump and pump bias
* ------------------------------------------------------------------------------
xpfd  vddpfd 0 ref fb pc_en up upb dn dnb pfd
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

* Each run starts from a known detector state. upset = 0 (dnset = 0) leaves up
* (dn) asserted, the state a leading edge leaves, so a point near 2 pi needs one
* cycle only. The node names are those of xschem/cells/pfd.sch.
.ic v(xpfd.u1u)={upset*vdd} v(xpfd.u1d)={dnset*vdd} v(xpfd.t1u)={vdd} v(xpfd.t1d)={vdd} v(xpfd.rst)=0

* The step is held to 0.5 ps, because at ff the reset release stopped the
* transient on a too-small step with 1 ps.
.options method=trap
.tran 0.5p 4.35n 0 0.5p

.control
let supplyv = vsupply
let half = supplyv / 2
let period = 4e-9
let quarter = period / 4
let invalid = -1e30

* ------------------------------------------------------------------------------
* Gain curve, fast mode
* ------------------------------------------------------------------------------
* phase is the delay of fb behind ref, negative when fb leads
let phases = vector(7)
let phases[0] = -3 * quarter
let phases[1] = -2 * quarter
let phases[2] = -quarter
let phases[3] = 0
let phases[4] = quarter
let phases[5] = 2 * quarter
let phases[6] = 3 * quarter
let gains = vector(7) * 0 + invalid
let out = invalid
let tdvalue = -1
let tresvalue = -1
let pulsevalue = -1
let power = -1

alterparam pc = 1
alterparam upset = 1
alterparam dnset = 1
let index = 0
while index < 7
  let phase = phases[index]
  let lag = abs(phase)
  if phase < 0
    alterparam dref = $&lag
    alterparam dfb = 0
  else
    alterparam dref = 0
    alterparam dfb = $&lag
  end
  reset
  let out = invalid
  tran 0.5p 4.15n 0 0.5p
  meas tran pumpmean avg i(vctlhold) from=0.1n to=4.1n
  let stop = time[length(time) - 1]
  if stop > 4.1e-9
    let out = pumpmean
  end
  let gains[index] = out
  if index = 3
    if out > invalid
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
* Blind zone, both sides and both modes
* ------------------------------------------------------------------------------
* gap is the distance of the leading edge from 2 pi. A point fails when the pump
* output flips or falls below half of the line through the quarter-period points.
* The search starts near delta, brackets the edge in 8 ps steps from the working
* side and refines it in 2 ps steps. The blind zone is the first failing gap.
let usable = 0
if gains[2] > invalid
  if gains[4] > invalid
    let usable = 1
  end
end
let slope = usable * (gains[4] - gains[2]) / (2 * quarter)
let first = 2e-12 * floor((tresvalue - tdvalue + 12e-12) / 2e-12)
let blind = vector(4) * 0 - 1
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
  let step = 8e-12
  let runs = 0
  while runs < 16
    if side = 0
      * fb lags ref by nearly a period: fb resets the pending up, ref follows by gap
      alterparam dfb = 0
      alterparam dref = $&gap
      let ideal = slope * (period - gap)
    else
      alterparam dref = 0
      alterparam dfb = $&gap
      let ideal = -slope * (period - gap)
    end
    reset
    let out = invalid
    tran 0.5p 4.35n 0 0.5p
    meas tran pumpmean avg i(vctlhold) from=0.3n to=4.3n
    let stop = time[length(time) - 1]
    if stop > 4.3e-9
      let out = pumpmean
    end
    destroy all
    let runs = runs + 1
    if out = invalid
      let broken = 1
      break
    end
    if out / ideal < 0.5
      let bad = gap
    else
      let good = gap
    end
    if good < 0
      let gap = gap + step
    else
      if bad < 0
        let gap = gap - step
      else
        if good - bad < 3e-12
          break
        end
        let step = 2e-12
        let gap = good - step
      end
    end
    if gap < 1e-12
      break
    end
    if gap > 100e-12
      break
    end
  end
  if broken = 0
    if good > 0
      if bad > 0
        if good - bad < 3e-12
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

* pump current in uA at -270 .. +270 degrees
let index = 0
while index < 7
  if gains[index] > invalid
    let value = gains[index] * 1e6
    if index = 0
      echo "gain_m270 = $&value"
    end
    if index = 1
      echo "gain_m180 = $&value"
    end
    if index = 2
      echo "gain_m090 = $&value"
    end
    if index = 4
      echo "gain_p090 = $&value"
    end
    if index = 5
      echo "gain_p180 = $&value"
    end
    if index = 6
      echo "gain_p270 = $&value"
    end
  end
  let index = index + 1
end

* zero crossing, on the slope through the quarter-period points
if gains[3] > invalid
  if slope > 0
    let value = -gains[3] / slope * 1e12
    echo "static_offset_ps = $&value"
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
