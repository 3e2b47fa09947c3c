osc bench -- vco tuning curves of all 16 bands, supply pushing at 7.0 GHz
* ------------------------------------------------------------------------------
* osc.sp  --  oscillator tuning and supply pushing bench
* ------------------------------------------------------------------------------

.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The vco has its own source so that its power excludes the loads and the bias.
vvco   vdd   0  {vdd}
vload  vddl  0  {vdd}
vbias  vddb  0  {vdd}
vdrv   vdrv  0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vctl   vctl   0  {0.5*vdd}

* The band code steps through all 16 bands within one run, in Gray order so
* that one bit changes at a time. Each bit is a sum of smooth steps centred on
* the band changes tband1 .. tband15, which the sweep below sets, and reaches
* the decoder through a bench driver. Corners of piecewise-linear sources
* stopped runs with a timestep too small, because a time point could land about
* 1e-16 s before a corner.
.param tband1=1 tband2=1 tband3=1 tband4=1 tband5=1 tband6=1 tband7=1 tband8=1
+ tband9=1 tband10=1 tband11=1 tband12=1 tband13=1 tband14=1 tband15=1
.param tedge=9p
bband0 band0i 0 v = {0.5*vdd}*(tanh((time - {tband1})/{tedge}) - tanh((time - {tband3})/{tedge})
+ + tanh((time - {tband5})/{tedge}) - tanh((time - {tband7})/{tedge})
+ + tanh((time - {tband9})/{tedge}) - tanh((time - {tband11})/{tedge})
+ + tanh((time - {tband13})/{tedge}) - tanh((time - {tband15})/{tedge}))
bband1 band1i 0 v = {0.5*vdd}*(tanh((time - {tband2})/{tedge}) - tanh((time - {tband6})/{tedge})
+ + tanh((time - {tband10})/{tedge}) - tanh((time - {tband14})/{tedge}))
bband2 band2i 0 v = {0.5*vdd}*(tanh((time - {tband4})/{tedge}) - tanh((time - {tband12})/{tedge}))
bband3 band3i 0 v = {0.5*vdd}*(1 + tanh((time - {tband8})/{tedge}))

* band drivers
.include $ROOT/build/netlist/drivers.spice
xband0 band0i band0 vdrv 0 drive
xband1 band1i band1 vdrv 0 drive
xband2 band2i band2 vdrv 0 drive
xband3 band3i band3 vdrv 0 drive

* ------------------------------------------------------------------------------
* Bias and its other loads
* ------------------------------------------------------------------------------
xbias  vddb  0  ibias iref vmid vthl vthh  bias

* pump reference input: 12 diode units, its mirror gates and 1 pF
Niref1  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref2  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref3  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref4  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref5  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref6  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref7  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref8  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref9  iref iref 0 0 nmos_lvt l=320n nfin=1
Niref10 iref iref 0 0 nmos_lvt l=320n nfin=1
Niref11 iref iref 0 0 nmos_lvt l=320n nfin=1
Niref12 iref iref 0 0 nmos_lvt l=320n nfin=1
Nisink  vddb iref 0 0 nmos_lvt l=320n nfin=96
Nitail  vddb iref 0 0 nmos_lvt l=320n nfin=58
ciref   iref  0  {1p*cfac}

* pump buffer pair on vmid (gate estimate), monitor filters on the thresholds
cvmid   vmid  0  25f
cvthl   vthl  0  {0.2p*cfac}
cvthh   vthh  0  {0.2p*cfac}

* ------------------------------------------------------------------------------
* Oscillator and its loads
* ------------------------------------------------------------------------------
xvco   vdd  0  vctl  band3 band2 band1 band0  ibias  out  vco

xdiv   vddl  0  out  div_out  div2
xbuf   vddl  0  out  vddl  clk  buf
cdiv   div_out  0  1f
cclk   clk      0  20f

* Kick the ring out of its metastable point. Every run starts with uic, and the
* bias starts up within the first 2 ns, which are not measured.
.ic v(xvco.r0)=0 v(xvco.r1)={vdd}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

let vhalf  = 0.5*vsup
let vmid   = 0.5*vsup
let vlo    = 0.25*vsup
let vhi    = 0.75*vsup
let span   = vhi - vlo

* One run a control level, fastest first: vhi, 0.625, 0.375 and 0.25 vdd. The
* band code steps through all 16 bands within a run, so the bias settles once
* a run (about 1.8 ns at ss). A band change settles within 0.15 ns and the one
* cycle left out before each measurement. Bands below 4.4 GHz are measured
* over two cycles and faster ones over four. The count is even because the
* divider's input load alternates from one cycle to the next and moves single
* periods by 0.4 %. At tt the points came within 0.07 % of 20-cycle runs that
* settled for 4 ns.
let level  = vector(4)
let level[0] = 0.75*vsup
let level[1] = 0.625*vsup
let level[2] = 0.375*vsup
let level[3] = 0.25*vsup
let start  = 2n
let span_t = 0.45n
let edge   = 20p
let settle = 0.15n

* results per band, -1 while missing
let fhi    = vector(16)*0 - 1
let fq3    = vector(16)*0 - 1
let fq1    = vector(16)*0 - 1
let flo    = vector(16)*0 - 1
let freq   = vector(16)*0 - 1
let pwr    = vector(16)*0 - 1
let pmax   = -1
let ok     = 1

* Expected periods: the first run assumes 10 GHz for band 0 and 8 % a band,
* every later run takes the run before and 15 % more.
let tper   = 1e-9*(1.08^vector(16))/10
let slower = 1.15
let stepmax = 2e-12
let cycles = vector(16)
let from   = vector(16)
compose order values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8

foreach index 0 1 2 3
  let vc = level[$index]

  * A band that ends before its last edge voids the run, which is repeated once
  * with every window twice as long. The first run has no measured periods yet
  * and gets 30 % more.
  let stretch = 1
  if $index = 0
    let stretch = 1.3
  end
  let tries   = 0
  let found   = 0
  while tries < 2
    let cycles = 2 + 2*(tper lt span_t/2)
    let window = settle + stretch*(cycles + 2.5)*tper
    let t = start
    foreach slot 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let bb = order[$slot]
      set band = "$&bb"
      let from[$band] = t
      let tc = t + edge
      if $slot > 0
        alterparam tband$slot = $&tc
      end
      let t = t + window[$band]
    end
    let tstop = t
    reset
    option method=trap
    alter vctl dc = vc

    destroy all
    let freq = vector(16)*0 - 1
    let pwr  = vector(16)*0 - 1
    let found = 0
    * 50 steps a cycle of the fastest expected band and 2 ps at most, within 0.6 % of 1 ps at all corners
    let tmax = vecmin(tper)/(50*slower)
    if tmax > stepmax
      let tmax = stepmax
    end
    tran 1p $&tstop 0 $&tmax uic
    foreach bb 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let td = from[$bb] + settle
      let rl = cycles[$bb] + 2
      let tfirst = -1
      let tlast  = -1
      meas tran tfirst when v(out)=$&vhalf td=$&td rise=2
      meas tran tlast  when v(out)=$&vhalf td=$&td rise=$&rl
      let tend = from[$bb] + window[$bb]
      if tfirst > 0
        if tlast > tfirst
          if tlast < tend
            meas tran ivco avg i(vvco) from=$&tfirst to=$&tlast
            let freq[$bb] = cycles[$bb]*1e-9/(tlast - tfirst)
            let pwr[$bb]  = -ivco*vsup*1e3
            let found = found + 1
          end
        end
      end
    end
    if found = 16
      break
    end
    let stretch = 2*stretch
    let tries   = tries + 1
  end

  if found < 16
    let ok = 0
    echo "level $&vc failed"
  else
    if $index = 0
      let fhi = freq
    end
    if $index = 1
      let fq3 = freq
    end
    if $index = 2
      let fq1 = freq
    end
    if $index = 3
      let flo = freq
    end
    if vecmax(pwr) > pmax
      let pmax = vecmax(pwr)
    end
    let tper = 1e-9*slower/freq
  end
end
destroy all

* tuning points for the plot, one band after the other
if ok > 0
  let q1 = 0.375*vsup
  let q3 = 0.625*vsup
  echo "# band  vctl_v  freq_ghz" > osc_points.txt
  foreach bb 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let fa = flo[$bb]
    let fb = fq1[$bb]
    let fc = fq3[$bb]
    let fd = fhi[$bb]
    echo "$bb $&vlo $&fa" >> osc_points.txt
    echo "$bb $&q1 $&fb" >> osc_points.txt
    echo "$bb $&q3 $&fc" >> osc_points.txt
    echo "$bb $&vhi $&fd" >> osc_points.txt
  end
end

* ------------------------------------------------------------------------------
* Range and overlap
* ------------------------------------------------------------------------------
if flo[15] > 0
  let fmin = flo[15]
  echo "fmin_ghz = $&fmin"
end
if fhi[0] > 0
  let fmax = fhi[0]
  echo "fmax_ghz = $&fmax"
end

* Overlap of band k+1 (slower) with band k, as a share of band k+1's span, over
* the whole window and over the middle half (0.375 to 0.625 vdd).
if ok > 0
  let overlap_min = 1e9
  let mid_min = 1e9
  foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let next = $band + 1
    let share = 100*(fhi[next] - flo[$band])/(fhi[next] - flo[next])
    if share < overlap_min
      let overlap_min = share
    end
    let share = 100*(fq3[next] - fq1[$band])/(fq3[next] - fq1[next])
    if share < mid_min
      let mid_min = share
    end
  end
  echo "overlap_min_pct = $&overlap_min"
  echo "mid_overlap_min_pct = $&mid_min"
  echo "vco_power_max_mw = $&pmax"
end

* ------------------------------------------------------------------------------
* Gain per band
* ------------------------------------------------------------------------------
* The band for the quarters is chosen only when every level ran, because a
* missing level leaves -1 in its row.
let best = -1
let best_err = 1e9
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if flo[$band] > 0
    if fhi[$band] > 0
      let kvco = (fhi[$band] - flo[$band])/span
      if $band < 10
        echo "kvco_b0$band = $&kvco"
      else
        echo "kvco_b$band = $&kvco"
      end
      let err = abs(0.5*(fq3[$band] + fq1[$band]) - 7)
      if ok > 0
        if err < best_err
          let best_err = err
          let best = $band
        end
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Gain quarters and power near 7 GHz
* ------------------------------------------------------------------------------
* The band whose middle half is centred nearest 7 GHz is run once more at vmid,
* which splits the window into four quarters of 0.125 vdd.
if best >= 0
  * band changes before the run up to the slot of the best band, none after
  let tpast = -1n
  let tnever = 1
  let reached = 0
  foreach slot 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $slot > 0
      if reached > 0
        alterparam tband$slot = $&tnever
      else
        alterparam tband$slot = $&tpast
      end
    end
    if order[$slot] = best
      let reached = 1
    end
  end
  reset
  option method=trap
  alter vctl dc = vmid
  let period = 2e-9/(fq3[best] + fq1[best])
  let nc = 2 + 2*(period lt span_t/2)
  let rl = nc + 2
  let tstop = start + (nc + 2.5)*period
  destroy all
  let f7 = -1
  let p7 = -1
  let tfirst = -1
  let tlast  = -1
  * near 7 GHz, so 2 ps gives 70 steps a cycle and f_7g_ghz within 0.06 % of 1 ps
  tran 1p $&tstop 0 $&stepmax uic
  meas tran tfirst when v(out)=$&vhalf td=$&start rise=2
  meas tran tlast  when v(out)=$&vhalf td=$&start rise=$&rl
  if tfirst > 0
    if tlast > tfirst
      meas tran ivco avg i(vvco) from=$&tfirst to=$&tlast
      let f7 = nc*1e-9/(tlast - tfirst)
      let p7 = -ivco*vsup*1e3
    end
  end
  if f7 > 0
    let quarter = 0.125*vsup
    let kvco_q1 = (fq1[best] - flo[best])/quarter
    let kvco_q2 = (f7 - fq1[best])/quarter
    let kvco_q3 = (fq3[best] - f7)/quarter
    let kvco_q4 = (fhi[best] - fq3[best])/quarter
    let kvco7 = (fq3[best] - fq1[best])/(2*quarter)
    echo "band_7g = $&best"
    echo "f_7g_ghz = $&f7"
    echo "kvco_q1 = $&kvco_q1"
    echo "kvco_q2 = $&kvco_q2"
    echo "kvco_q3 = $&kvco_q3"
    echo "kvco_q4 = $&kvco_q4"
    echo "kvco_7g_ghz_per_v = $&kvco7"
    echo "vco_power_mw = $&p7"
  end
end

* ------------------------------------------------------------------------------
* Supply pushing at the 7.0 GHz lock point
* ------------------------------------------------------------------------------
* The lock vctl comes from a quadratic through the three middle levels of the
* band nearest 7 GHz, whose band code the run above left in place. Every supply
* then moves by 1 % either way with vctl held at that voltage. Both runs share
* the step ceiling and count eight cycles from 2.5 ns, after the bias settled,
* so a difference of 0.1 % is resolved. The drift is the largest difference
* between the two halves of a count, for the bias still moving.
* Vectors made after a run belong to its plot, which destroy all removes, so
* the old plots go first.
destroy all
if f7 > 0
  let fa = fq1[best]
  let fb = fq3[best]
  if fa <= 7
    if fb >= 7
      let inside = 1
    else
      let inside = 0
    end
  else
    let inside = 0
  end
  let vlock = -1
  if inside > 0
    let curve = 0.5*(fb + fa - 2*f7)
    let slope = 0.5*(fb - fa)
    let disc  = slope^2 - 4*curve*(f7 - 7)
    if slope > 0
      if disc >= 0
        let x = 2*(7 - f7)/(slope + sqrt(disc))
        if abs(x) <= 1
          let vlock = vmid + x*0.125*vsup
        end
      end
    end
  end
  if vlock > 0
    let fpush = vector(2)*0 - 1
    let move  = vector(2)
    let move[0] = -0.01
    let move[1] = 0.01
    let nc = 8
    let rl = nc + 2
    let td = start + 0.5n
    let tstop = td + (nc + 3)/7e9
    let vrun   = vsup
    let vcross = vhalf
    let rm = nc/2 + 2
    let tfirst  = -1
    let tmiddle = -1
    let tlast   = -1
    let drift_max = 0
    foreach side 0 1
      destroy all
      let vrun = vsup*(1 + move[$side])
      let vcross = 0.5*vrun
      let tfirst  = -1
      let tmiddle = -1
      let tlast   = -1
      reset
      option method=trap
      alter vvco  dc = vrun
      alter vload dc = vrun
      alter vbias dc = vrun
      alter vdrv  dc = vrun
      alter vctl  dc = vlock
      tran 1p $&tstop 0 $&stepmax uic
      meas tran tfirst when v(out)=$&vcross td=$&td rise=2
      meas tran tmiddle when v(out)=$&vcross td=$&td rise=$&rm
      meas tran tlast  when v(out)=$&vcross td=$&td rise=$&rl
      if tfirst > 0
        if tmiddle > tfirst
          if tlast > tmiddle
            let fpush[$side] = nc*1e-9/(tlast - tfirst)
            let drift = 100*abs(1 - (tmiddle - tfirst)/(tlast - tmiddle))
            if drift > drift_max
              let drift_max = drift
            end
          end
        end
      end
    end
    if fpush[0] > 0
      if fpush[1] > 0
        let pushing = (fpush[1] - fpush[0])/(0.02*vsup)
        let pushing_abs = abs(pushing)
        let flock = 0.5*(fpush[0] + fpush[1])
        echo "vctl_lock_v = $&vlock"
        echo "f_lock_ghz = $&flock"
        echo "supply_pushing_signed_ghz_per_v = $&pushing"
        echo "supply_pushing_ghz_per_v = $&pushing_abs"
        echo "supply_pushing_drift_pct = $&drift_max"
      else
        echo "osc: no frequency at the high supply, so no supply pushing"
      end
    else
      echo "osc: no frequency at the low supply, so no supply pushing"
    end
  else
    echo "osc: 7.0 GHz lies outside the middle half of band $&best, so no supply pushing"
  end
end
.endc
.end
