pfd bench
* ------------------------------------------------------------------------------
* pfd.sp  --  detector blind zone, pump gain and small-phase charge
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sweep parameters
* ------------------------------------------------------------------------------
.param period = 4n
.param start  = 20p
.param dref   = 0
.param dfb    = 0
.param fbhigh = 2n
.param pc     = 1
.param upset  = 1
.param dnset  = 1
.param load   = 1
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
.include $ROOT/build/netlist/drivers.spice

* ref is a 50 % square and fb keeps the divider's own high time (fbhigh). Edges
* take 15.25 ps and each falling edge starts 3 ps before its nominal time, so no
* breakpoint of one source lands within rounding of one of the other at a gap
* on the 0.5 ps grid of the search. Coinciding breakpoints stopped the
* transient at ff.
vrefsrc refsrc 0 pulse(0 {vdd} {start+dref} 15.25p 15.25p {period/2-18.25p} {period})
vfbsrc  fbsrc  0 pulse(0 {vdd} {start+dfb}  15.25p 15.25p {fbhigh-18.25p}   {period})
xref1   refsrc ref1 vdd 0 drive_inv
xref2   ref1   ref  vdd 0 drive_inv
xfb1    fbsrc  fb1  vdd 0 drive_inv
xfb2    fb1    fb   vdd 0 drive_inv

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
xpfd  vddpfd 0 ref fb pc_en up upb dn dnb pfd

* Each run starts from a known detector state. upset = 0 (dnset = 0) leaves up
* (dn) asserted, the state a leading edge leaves, so a point near 2 pi needs one
* cycle only. The node names are those of xschem/cells/pfd.sch.
.ic v(xpfd.u1u)={upset*vdd} v(xpfd.u1d)={dnset*vdd} v(xpfd.t1u)={vdd} v(xpfd.t1d)={vdd} v(xpfd.rst)=0

* ------------------------------------------------------------------------------
* Load: pump and filter, pump on a held vctl, or the pump's input gates
* ------------------------------------------------------------------------------
.if (load == 1)
xcp   vddcp 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp
xbias vddcp 0 ibias iref vmid vthl vthh bias
xlpf  vctl vc1 0 lpf
nibias ibias ibias 0 0 nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
.ic v(vctl)={0.5*vdd} v(vc1)={0.5*vdd}

.elseif (load == 2)
xcp   vddcp 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp
xbias vddcp 0 ibias iref vmid vthl vthh bias
nibias ibias ibias 0 0 nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07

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
* devices, fins and junctions, enable held on) and that gate drives a copy of its
* steering switch gate. The load and its Miller swing are then those of
* xschem/cells/cp.sch.
.subckt pfdbench_nand a y vdd
Npa  y   a   vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Npe  y   vdd vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nna  y   a   mid 0   nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
Nne  mid vdd 0   0   nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=4.08e-07 pdej=4.08e-07
.ends
.subckt pfdbench_nor a y vdd
Npa  mid a   vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Npe  y   0   mid vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Nna  y   a   0   0   nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nne  y   0   0   0   nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
.ends

vhalf half 0 {0.5*vdd}
xgateup  up  swup  vddcp pfdbench_nand
xgateupb upb swupd vddcp pfdbench_nor
xgatedn  dn  swdnd vddcp pfdbench_nand
xgatednb dnb swdn  vddcp pfdbench_nor
nswup  half swup  vddcp vddcp pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.176e-06 pdej=2.176e-06
nswupd half swupd vddcp vddcp pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.176e-06 pdej=2.176e-06
nswdn  half swdn  0     0     nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06
nswdnd half swdnd 0     0     nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06
.endif

* abstol is 10 pA. At the default 1 pA the pump's wide devices took some 20
* Newton iterations a step, and 10 pA to 1 nA all gave the same pump current.
* noopiter skips the plain Newton start of each operating point, which never
* converged from the .ic state and cost 100 iterations before gmin stepping.
.options method=trap abstol=1e-11 noopiter
.tran 1p 0.5n 0 1p

.control
let supplyv = vsupply
let half = supplyv / 2
let period = 4e-9
let begin = 20e-12
let invalid = -1e30
let step = 1e-12

* The first edge of a run comes 20 ps (begin) after its operating point. The
* power run alone keeps a 0.2 ns lead and averages over the 4.2 ns from its
* operating point.

* Scalars that a run sets are made here, in the constant plot, so that they
* outlive the run's own plot when destroy all removes it.
let last = 0
let stop = 0
let held = 0

* ------------------------------------------------------------------------------
* Small-phase charge on the real filter
* ------------------------------------------------------------------------------
* phase in ps, positive when ref leads (fb late). Each point is one run from the
* settled operating point that stops once both pulses and the switching of the
* pump are over. The charge is that left on C1 and C2 of the filter, read from
* their voltages with the corner's capacitor values. It leaves out what still
* sits on the pump's own output capacitance at the end of the run, about 2 % at
* tt against a run of 21 whole cycles that stepped the phase cycle by cycle.
let points = 21
let phases = vector(21) * 5 - 50
let charges = vector(21) * 0 + invalid
let tdvalue = -1
let releasevalue = -1
let pulsevalue = -1
let c1 = -1
let c2 = -1

alterparam load = 1
alterparam pc = 1
alterparam upset = 1
alterparam dnset = 1
alterparam fbhigh = 2n
alterparam start = 20p
let finish = begin + 0.3e-9
let index = 0
while index < points
  let lag = abs(phases[index]) * 1e-12
  if phases[index] < 0
    alterparam dref = $&lag
    alterparam dfb = 0
  else
    alterparam dref = 0
    alterparam dfb = $&lag
  end
  reset
  tran $&step $&finish 0 $&step
  let last = length(time) - 1
  let stop = time[last]
  if stop > finish - 1e-12
    let c1 = @c.xlpf.c1[capacitance]
    let c2 = @c.xlpf.c2[capacitance]
    let held = c1 * v(vc1) + c2 * v(vctl)
    let charges[index] = held[last] - held[0]
    if phases[index] = 0
      let tdrun = -1
      let releaserun = -1
      let pulserun = -1
      meas tran tdrun trig v(ref) val=$&half rise=1 targ v(xpfd.refd) val=$&half rise=1
      meas tran releaserun trig v(ref) val=$&half rise=1 targ v(xpfd.rst) val=$&half fall=1
      meas tran pulserun trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
      let tdvalue = tdrun
      let releasevalue = releaserun
      let pulsevalue = pulserun
    end
  end
  destroy all
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Gain points on a held vctl
* ------------------------------------------------------------------------------
* phase in degrees, fb behind ref, negative when fb leads. A run stops 0.3 ns
* after the later edge, when the pump is idle for the rest of the cycle, and
* its charge over one period gives the mean pump current. The curve between
* 180 degrees and 2 pi is left to the blind-zone search, to save run time.
let degrees = vector(4)
let degrees[0] = -180
let degrees[1] = -90
let degrees[2] = 90
let degrees[3] = 180
let gains = vector(4) * 0 + invalid

alterparam load = 2
let index = 0
while index < 4
  let lag = abs(degrees[index]) / 360 * period
  if degrees[index] < 0
    alterparam dref = $&lag
    alterparam dfb = 0
  else
    alterparam dref = 0
    alterparam dfb = $&lag
  end
  let finish = begin + lag + 0.3e-9
  reset
  tran $&step $&finish 0 $&step
  let stop = time[length(time) - 1]
  if stop > finish - 1e-12
    let pumped = invalid
    meas tran pumped integ i(vctlhold) from=0 to=$&finish
    if pumped > invalid
      let gains[index] = pumped / period
    end
  end
  destroy all
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Detector power at zero phase, equal load
* ------------------------------------------------------------------------------
let power = -1
alterparam load = 0
alterparam dref = 0
alterparam dfb = 0
alterparam fbhigh = 2.9n
alterparam start = 0.2n
let finish = 0.2e-9 + period
reset
tran $&step $&finish 0 $&step
let stop = time[length(time) - 1]
if stop > finish - 1e-12
  let supply = 1
  meas tran supply avg i(vsuppfd) from=0 to=$&finish
  if supply < 0
    let power = -supply * supplyv
  end
end
destroy all

* ------------------------------------------------------------------------------
* Blind zone, both sides, both modes and both fb high times, equal load
* ------------------------------------------------------------------------------
* gap is the distance of the later edge from 2 pi. The first edge clears the
* pending output and the later one must set it again. A point is judged 0.2 ns
* after the later of the two falling edges, so a node that was only partly
* charged when its input rose has had its input's falling edge to flip the
* output, and a point passes when the right output is then still asserted and
* the other is not. Nothing moves between that instant and the next rising edge.
* A search starts from an estimate, moves away from it in steps that double
* from 0.5 ps until it brackets the edge, and then bisects to 0.5 ps. The blind
* zone is the largest gap that fails.
* item = 4 mode + 2 side + high; mode 0 fast, 1 fallback; side 0 ref late (up
* pending), 1 fb late (dn pending); high 0 fb high 1.7 ns (N = 14), 1 2.9 ns (N = 28)
*
* Each point is a run of its own from the .ic state, the pending output that a
* leading edge well clear of the last reset leaves. In one transient a point
* that passed near the zone's edge leaves u1u only partly discharged, so each
* chained point needs a lone edge first, and the chain costs more CPU time than
* these runs (design failures, 6.10).
let highs = vector(2)
let highs[0] = 1.7e-9
let highs[1] = 2.9e-9
let blind = vector(8) * 0 - 1
let usable = 0
if tdvalue > 0
  if releasevalue > tdvalue
    let usable = 1
  end
end

* first estimates from T_res - T_D, the fb-late side from the ref-late one
let estimates = vector(2)
let estimates[0] = 0.5e-12 * floor((releasevalue - tdvalue) / 0.5e-12 + 0.5)
let estimates[1] = 0.5e-12 * floor((releasevalue - tdvalue) * 1.4 / 0.5e-12 + 0.5)
alterparam load = 0
alterparam start = 20p

* The searches let the time step grow to 2 ps between edges, which halves
* their CPU time against 1 ps and moved no zone by more than 0.5 ps at tt, ss
* and ff. Steps of 5 and 10 ps with trtol=1 and reltol=1e-4 moved zones by
* 1 ps, and stopped a run at ff (doc/benches.rst, detector bench).
let zonestep = 2e-12

let item = 0
while item < 8 * usable
  let mode = floor(item / 4)
  let side = floor((item - 4 * mode) / 2)
  let high = item - 4 * mode - 2 * side
  let enabled = 1 - mode
  alterparam pc = $&enabled
  let fbtime = highs[high]
  alterparam fbhigh = $&fbtime
  if side = 0
    alterparam upset = 0
    alterparam dnset = 1
  else
    alterparam upset = 1
    alterparam dnset = 0
  end

  * start from the nearest search already made
  let estimate = estimates[mode]
  if estimate < 2e-12
    let estimate = 2e-12
  end
  let gap = estimate
  if high = 1
    let gap = blind[item - 1]
  else
    if side = 1
      let gap = 0.5e-12 * floor(0.9 * blind[item - 2] / 0.5e-12 + 0.5)
    end
  end
  if gap < 2e-12
    let gap = estimate
  end

  let good = -1
  let bad = -1
  let broken = 0
  let stride = 0.5e-12
  let runs = 0
  while runs < 14
    if side = 0
      alterparam dfb = 0
      alterparam dref = $&gap
      let finish = begin + gap + period / 2
      if begin + fbtime > finish
        let finish = begin + fbtime
      end
    else
      alterparam dref = 0
      alterparam dfb = $&gap
      let finish = begin + gap + fbtime
      if begin + period / 2 > finish
        let finish = begin + period / 2
      end
    end
    let finish = finish + 0.2e-9
    reset
    tran $&step $&finish 0 $&zonestep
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
      if gap > bad
        let bad = gap
      end
    else
      if good < 0
        let good = gap
      end
      if gap < good
        let good = gap
      end
    end
    if good > 0
      if bad > 0
        if good - bad < 0.6e-12
          break
        end
        let gap = bad + 0.5e-12 * floor((good - bad) / 1e-12 + 0.01)
      else
        let gap = good - stride
        let stride = 2 * stride
      end
    else
      let gap = bad + stride
      let stride = 2 * stride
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
* blind zones in ps, worse over sides and fb high times first
let fastzone = -1
let fallbackzone = -1
let complete = 1
let index = 0
while index < 8
  if blind[index] < 0
    let complete = 0
  end
  let index = index + 1
end
if complete = 1
  let worst = blind[0]
  let index = 1
  while index < 4
    if blind[index] > worst
      let worst = blind[index]
    end
    let index = index + 1
  end
  let fastzone = worst
  let value = worst * 1e12
  echo "blind_fast_ps = $&value"
  let worst = blind[4]
  let index = 5
  while index < 8
    if blind[index] > worst
      let worst = blind[index]
    end
    let index = index + 1
  end
  let fallbackzone = worst
  let value = worst * 1e12
  echo "blind_fallback_ps = $&value"
  let value = blind[0] * 1e12
  echo "blind_fast_reflate_n14_ps = $&value"
  let value = blind[1] * 1e12
  echo "blind_fast_reflate_n28_ps = $&value"
  let value = blind[2] * 1e12
  echo "blind_fast_fblate_n14_ps = $&value"
  let value = blind[3] * 1e12
  echo "blind_fast_fblate_n28_ps = $&value"
  let value = blind[4] * 1e12
  echo "blind_fallback_reflate_n14_ps = $&value"
  let value = blind[5] * 1e12
  echo "blind_fallback_reflate_n28_ps = $&value"
  let value = blind[6] * 1e12
  echo "blind_fallback_fblate_n14_ps = $&value"
  let value = blind[7] * 1e12
  echo "blind_fallback_fblate_n28_ps = $&value"
end

* charge per cycle in fC, its least-squares slope in fC/ps, the phase where it
* crosses zero (static offset, positive when ref leads) and the count of points
* away from zero whose charge has the wrong sign
let complete = 1
let index = 0
while index < points
  if charges[index] = invalid
    let complete = 0
  end
  let index = index + 1
end
if complete = 1
  let index = 0
  while index < points
    let value = charges[index] * 1e15
    let angle = abs(phases[index])
    set tag = "$&angle"
    if phases[index] < 0
      if angle < 10
        echo "charge_m00{$tag}_fc = $&value"
      else
        echo "charge_m0{$tag}_fc = $&value"
      end
    else
      if angle < 10
        echo "charge_p00{$tag}_fc = $&value"
      else
        echo "charge_p0{$tag}_fc = $&value"
      end
    end
    let index = index + 1
  end

  let x = phases
  let y = charges * 1e15
  let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
  echo "charge_slope_fc_per_ps = $&slope"

  let wrong = 0
  let crossings = 0
  let offset = invalid
  let index = 0
  while index < points
    if phases[index] * charges[index] < 0
      let wrong = wrong + 1
    end
    if index > 0
      if charges[index - 1] <= 0
        if charges[index] > 0
          let crossings = crossings + 1
          let offset = phases[index - 1] - charges[index - 1] * 5 / (charges[index] - charges[index - 1])
        end
      end
    end
    let index = index + 1
  end
  echo "charge_wrong_sign = $&wrong"
  if crossings = 1
    echo "static_offset_ps = $&offset"
  end
end

* mean pump current in uA
let index = 0
while index < 4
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

* reset timing in ps at zero phase. T_res is the fall of the internal reset
* after the ref pin and delta is T_res - T_D. The lock pulse is the width of up,
* the pulse that the model's detector gives at lock. A release no later than T_D
* leaves no delta, and then neither it nor the zones against it are printed.
let delta = releasevalue - tdvalue
if tdvalue > 0
  if delta > 0
    let value = tdvalue * 1e12
    echo "td_ps = $&value"
    let value = releasevalue * 1e12
    echo "reset_release_ps = $&value"
    let value = delta * 1e12
    echo "delta_ps = $&value"
    if fastzone > 0
      let value = (fastzone - delta) * 1e12
      echo "fast_over_delta_ps = $&value"
    end
    if fallbackzone > 0
      let value = (fallbackzone - delta) * 1e12
      echo "fallback_over_delta_ps = $&value"
    end
  end
end
if pulsevalue > 0
  let value = pulsevalue * 1e12
  echo "lock_pulse_ps = $&value"
end
if power > 0
  let value = power * 1e6
  echo "pfd_power_uw = $&value"
end
.endc
.end
