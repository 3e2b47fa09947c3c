lasova vmon and buf bench
* ------------------------------------------------------------------------------
* mon.sp  --  window comparator trip points and clock buffer gating
* ------------------------------------------------------------------------------

.param period    = 142.857p
.param period_lo = 285.714p
.param step      = 1m
.param span      = 5m
.param vmid      = {0.5*vdd}
.param vlowgo    = {0.375*vdd - span}
.param vhighgo   = {0.625*vdd - span}

.include $ROOT/build/netlist/drivers.spice

* oscillator output stage, kept equal to MPS2 to MNO0 in vco.sch
.subckt ring_output r2 out vdd vss
Nps2 s2  r2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm*vtsig,1)}
+  asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Nns2 s2  r2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm*vtsig,1)}
+  asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Npb0 o1  s2 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm*vtsig,1)}
+  asej=4.59e-15 adej=4.59e-15 psej=3.4e-07 pdej=3.4e-07
Nnb0 o1  s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm*vtsig,1)}
+  asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08
Npo0 out o1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm*vtsig,1)}
+  asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07
Nno0 out o1 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm*vtsig,1)}
+  asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
cws2 s2 vss {0.15f*wl}
cwo1 o1 vss {0.15f*wl}
.ends

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Every supply ramps from 0 V and the run starts with uic. At ss, -40 C the
* operating point fails on the comparators' input dummies, whose drain and
* source sit at the bulk with the channel on.
vsupply     vdd     0 pwl(0 0 20p {vdd})
vmon_supply vdd_mon 0 pwl(0 0 20p {vdd})
vbuf_supply vdd_buf 0 pwl(0 0 20p {vdd})

* ------------------------------------------------------------------------------
* vmon
* ------------------------------------------------------------------------------
* reference, rising edges at 1 ns + k 4 ns
vref ref_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
xref1 ref_src ref_b vdd 0 drive_inv
xref2 ref_b   ref   vdd 0 drive_inv

* threshold ladder, 8 equal segments
rlad8 vdd  tap7 {87.5k*rfac}
rlad7 tap7 tap6 {87.5k*rfac}
rlad6 tap6 vthh {87.5k*rfac}
rlad5 vthh tap4 {87.5k*rfac}
rlad4 tap4 vthl {87.5k*rfac}
rlad3 vthl tap2 {87.5k*rfac}
rlad2 tap2 tap1 {87.5k*rfac}
rlad1 tap1 0    {87.5k*rfac}

* loop filter with both capacitors returned to the stimulus, so vctl follows
* vstim without a settling tail while its kickback network is unchanged;
* rhold gives vctl a DC path only
xfilt  vctl vc1 vstim lpf
rhold  vctl vstim 1G

* vctl: vmid for 3 edges, then 1 mV a cycle through each threshold
vstim vstim 0 pwl(
+ 0      {vmid}
+ 12n    {vmid}
+ 12.2n  {vlowgo}
+ 13n    {vlowgo}
+ 55n    {vlowgo + 10.5*step}
+ 55.2n  {vhighgo}
+ 57n    {vhighgo}
+ 99n    {vhighgo + 10.5*step})

xmon vdd_mon 0 ref vctl vthl vthh vlow vhigh vmon
xlow  vlow  vlow_load  vdd 0 drive_inv
xhigh vhigh vhigh_load vdd 0 drive_inv

* ------------------------------------------------------------------------------
* buf
* ------------------------------------------------------------------------------
* r2 of the ring as a trapezoid at each end of the range, 7 GHz for 84 cycles
* from 0.1 ns, then 3.5 GHz for 16 cycles from 13.5 ns. Levels and times are
* shares of vdd and of the period, fitted at tt to r2 of the whole oscillator
* with its loads (band 3 at 0.49 vdd, band 15 at 0.565 vdd), whose duty they
* match within 0.4 % at 0.5 and 0.55 vdd. The shape does not follow the
* corner, so the whole oscillator's clk duty reads up to 1.7 % above this
* bench at ss and 0.9 % below at ff. Both sources rest with r2 high, which
* holds clk low.
vring_hi ring_hi 0 pulse({0.939*vdd} {0.036*vdd} 100p
+  {0.339*period} {0.408*period} {0.114*period} {period} 84)
vring_lo ring ring_hi pulse(0 {-0.933*vdd} 13.5n
+  {0.381*period_lo} {0.411*period_lo} {0.037*period_lo} {period_lo} 16)
xring ring in vdd 0 ring_output
xdiv  vdd 0 in half div2
cdiv  half 0 1f
cwin in 0 {0.15f*wl}

* enable from 0.4 ns, then 16 toggles stepped by period/16 in phase, each
* level lasting more than four input periods
ven en_src 0 pwl(0 0 0.4n 0 0.41n {vdd}
+ {3n+0*(0.6n+period/16)}  {vdd} {3n+0*(0.6n+period/16)+10p}  0
+ {3n+1*(0.6n+period/16)}  0     {3n+1*(0.6n+period/16)+10p}  {vdd}
+ {3n+2*(0.6n+period/16)}  {vdd} {3n+2*(0.6n+period/16)+10p}  0
+ {3n+3*(0.6n+period/16)}  0     {3n+3*(0.6n+period/16)+10p}  {vdd}
+ {3n+4*(0.6n+period/16)}  {vdd} {3n+4*(0.6n+period/16)+10p}  0
+ {3n+5*(0.6n+period/16)}  0     {3n+5*(0.6n+period/16)+10p}  {vdd}
+ {3n+6*(0.6n+period/16)}  {vdd} {3n+6*(0.6n+period/16)+10p}  0
+ {3n+7*(0.6n+period/16)}  0     {3n+7*(0.6n+period/16)+10p}  {vdd}
+ {3n+8*(0.6n+period/16)}  {vdd} {3n+8*(0.6n+period/16)+10p}  0
+ {3n+9*(0.6n+period/16)}  0     {3n+9*(0.6n+period/16)+10p}  {vdd}
+ {3n+10*(0.6n+period/16)} {vdd} {3n+10*(0.6n+period/16)+10p} 0
+ {3n+11*(0.6n+period/16)} 0     {3n+11*(0.6n+period/16)+10p} {vdd}
+ {3n+12*(0.6n+period/16)} {vdd} {3n+12*(0.6n+period/16)+10p} 0
+ {3n+13*(0.6n+period/16)} 0     {3n+13*(0.6n+period/16)+10p} {vdd}
+ {3n+14*(0.6n+period/16)} {vdd} {3n+14*(0.6n+period/16)+10p} 0
+ {3n+15*(0.6n+period/16)} 0     {3n+15*(0.6n+period/16)+10p} {vdd})
xen1 en_src en_b   vdd 0 drive_inv
xen2 en_b   clk_en vdd 0 drive_inv

xbuf vdd_buf 0 in clk_en clk buf
cload clk 0 20f

* ladder taps start settled (their time constant is about 33 ns) and the
* filter capacitors empty, which needs vstim in the list as well
.ic v(vthl)={0.375*vdd} v(vthh)={0.625*vdd} v(vctl)={vmid} v(vc1)={vmid} v(vstim)={vmid}
.options method=trap
.tran 1p 99n uic

.control
set noaskquit
run
let ran = 0
if length(time) > 1000
  let ran = 1
end
let supply = v(vdd)[length(v(vdd))-1]
let half   = supply/2
let failed = 1 - ran

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------
* vlow falls after the first edge with vctl above the trip, vhigh rises likewise;
* the trip is taken halfway between that edge and the one before
let tlow = -1
let thigh = -1
if ran = 1
  meas tran tlow when v(vlow)=$&half fall=1 from=14n to=55n
  meas tran thigh when v(vhigh)=$&half rise=1 from=56n to=99n
end
if tlow < 0 or thigh < 0
  let failed = 1
end

if failed = 0
  let klow  = floor((tlow - 1n)/4n) + 1
  let khigh = floor((thigh - 1n)/4n) + 1
  let klowp = klow - 1
  let khighp = khigh - 1
  let va = -1
  let vb = -1
  let vc = -1
  let vd = -1
  meas tran va find v(vctl) when v(ref)=$&half rise=$&klow
  meas tran vb find v(vctl) when v(ref)=$&half rise=$&klowp
  meas tran vc find v(vctl) when v(ref)=$&half rise=$&khigh
  meas tran vd find v(vctl) when v(ref)=$&half rise=$&khighp
  let tedge = -1
  meas tran tedge when v(ref)=$&half rise=$&klow
  if va < 0 or vb < 0 or vc < 0 or vd < 0 or tedge < 0
    let failed = 1
  end
  if klow < 5 or khigh < 16
    let failed = 1
  end
end

* ------------------------------------------------------------------------------
* Kickback and power
* ------------------------------------------------------------------------------
if ran = 1
  let kick = v(vctl) - v(vstim)
  meas tran kmid_max max kick from=5n to=12n
  meas tran kmid_min min kick from=5n to=12n
  meas tran klow_max max kick from=14n to=54n
  meas tran klow_min min kick from=14n to=54n
  meas tran khigh_max max kick from=58n to=98n
  meas tran khigh_min min kick from=58n to=98n
  meas tran kick_high avg kick from=5.3n to=6.9n
  meas tran kick_low avg kick from=7.3n to=8.9n
  let kickmid = kmid_max - kmid_min
  let kickpp = max(kickmid, max(klow_max - klow_min, khigh_max - khigh_min))
  meas tran imon avg i(vmon_supply) from=13n to=97n
end

if failed = 0
  let vthl_target_mv = 375*supply
  let vthh_target_mv = 625*supply
  let vthl_trip_mv = 500*(va + vb)
  let vthh_trip_mv = 500*(vc + vd)
  let vthl_error_mv = vthl_trip_mv - vthl_target_mv
  let vthh_error_mv = vthh_trip_mv - vthh_target_mv
  echo "vthl_target_mv = $&vthl_target_mv"
  echo "vthl_trip_mv = $&vthl_trip_mv"
  echo "vthl_error_mv = $&vthl_error_mv"
  echo "vthh_target_mv = $&vthh_target_mv"
  echo "vthh_trip_mv = $&vthh_trip_mv"
  echo "vthh_error_mv = $&vthh_error_mv"
  let mon_delay_ps = 1e12*(tlow - tedge)
  echo "mon_delay_ps = $&mon_delay_ps"
end
if ran = 1
  let kickback_mv = 1000*kickpp
  let kick_vmid_mv = 1000*kickmid
  let kick_step_mv = 1000*(kick_high - kick_low)
  let mon_power_uw = -1e6*imon*supply
  echo "kickback_mv = $&kickback_mv"
  echo "kick_vmid_mv = $&kick_vmid_mv"
  echo "kick_step_mv = $&kick_step_mv"
  echo "mon_power_uw = $&mon_power_uw"
end

* ------------------------------------------------------------------------------
* Buffer duty at both ends and power, 10 cycles each with clk_en high
* ------------------------------------------------------------------------------
* A window whose mean period is more than 1 % off its source is void.
if ran = 1
  let r1 = -1
  let r2 = -1
  meas tran r1 when v(clk)=$&half rise=1 from=1.2n
  meas tran r2 when v(clk)=$&half rise=11 from=1.2n
  let duty_hi = -1
  let duty_lo = -1
  let window = 0
  while window < 2
    if window = 0
      let from = 1.2e-9
      let expected = 1/7e9
    else
      let from = 14.2e-9
      let expected = 1/3.5e9
    end
    let first = -1
    let last = -1
    meas tran first when v(clk)=$&half rise=1 from=$&from
    meas tran last when v(clk)=$&half rise=11 from=$&from
    let high_sum = 0
    let cycle = 1
    while cycle <= 10
      let rise = -1
      let fall = -1
      meas tran rise when v(clk)=$&half rise=$&cycle from=$&from
      meas tran fall when v(clk)=$&half fall=1 from=$&rise
      if rise < 0 or fall < 0
        let high_sum = -1e3
      end
      let high_sum = high_sum + fall - rise
      let cycle = cycle + 1
    end
    if first > 0 and last > first and high_sum > 0
      if abs((last - first)/10 - expected) < 0.01*expected
        if window = 0
          let duty_hi = 100*high_sum/(last - first)
        else
          let duty_lo = 100*high_sum/(last - first)
        end
      end
    end
    let window = window + 1
  end
  if duty_hi > 0
    echo "duty_hi_pct = $&duty_hi"
  end
  if duty_lo > 0
    echo "duty_lo_pct = $&duty_lo"
  end
  if r1 > 0 and r2 > 0
    meas tran ibuf avg i(vbuf_supply) from=$&r1 to=$&r2
    let buf_power_uw = -1e6*ibuf*supply
    echo "buf_power_uw = $&buf_power_uw"
  end
end

* ------------------------------------------------------------------------------
* Gating, every clk high pulse from the first to the last
* ------------------------------------------------------------------------------
if ran = 1
  let high = v(clk) gt half
  let points = length(high)
  let inside = (time[1,points-1] gt 0.2n)*(time[1,points-1] lt 13n)
  let rising = high[1,points-1]*(1 - high[0,points-2])*inside
  let pulses = mean(rising)*length(rising)
  let min_high = 1
  let edge = 1
  while edge <= pulses
    let rise = -1
    let fall = -1
    meas tran rise when v(clk)=$&half rise=$&edge from=0.2n to=13n
    meas tran fall when v(clk)=$&half fall=1 from=$&rise to=13n
    if rise < 0 or fall < 0
      let min_high = 0
    end
    let min_high = min(min_high, fall - rise)
    let edge = edge + 1
  end
  if pulses > 40 and min_high > 0
    let min_high_ps = 1e12*min_high
    echo "min_high_ps = $&min_high_ps"
    echo "clk_pulses = $&pulses"
  end
end

* ------------------------------------------------------------------------------
* clk held low while clk_en is low
* ------------------------------------------------------------------------------
* The enable passes two flops on the falling input edge, so up to two more whole
* pulses may leave after clk_en falls. Each of the eight low windows is checked
* from three input periods after the fall until clk_en rises again.
if ran = 1 and r1 > 0 and r2 > 0
  let tclk = (r2 - r1)/10
  let gated_top = -1
  let gated_pulses = 0
  let window = 1
  while window <= 8
    let en_fall = -1
    let en_rise = -1
    meas tran en_fall when v(clk_en)=$&half fall=$&window
    if en_fall > 0
      meas tran en_rise when v(clk_en)=$&half rise=1 td=$&en_fall
    end
    if en_fall < 0 or en_rise < en_fall + 3*tclk
      let gated_top = -1
      break
    end
    let from = en_fall + 3*tclk
    let clk_top = -1
    meas tran clk_top max v(clk) from=$&from to=$&en_rise
    let gated_top = max(gated_top, clk_top)
    let inside = (time[1,points-1] gt from)*(time[1,points-1] lt en_rise)
    let rising = high[1,points-1]*(1 - high[0,points-2])*inside
    let gated_pulses = gated_pulses + mean(rising)*length(rising)
    let window = window + 1
  end
  if gated_top > -1
    let gated_clk_max_mv = 1000*gated_top
    echo "gated_clk_max_mv = $&gated_clk_max_mv"
    echo "gated_pulses = $&gated_pulses"
  end
end
.endc
.end
