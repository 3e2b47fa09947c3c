cp bench -- pump currents, buffers, preset, leakage, bias start-up, loop margins
* ------------------------------------------------------------------------------
* cp.sp  --  charge pump, loop filter and bias bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The pump and bias supplies carry a flat pwl that the start-up run replaces by a
* ramp from 0 V.
vsupcp   vddcp   0  dc {vdd} pwl(0 {vdd} 1 {vdd})
vsupbias vddbias 0  dc {vdd} pwl(0 {vdd} 1 {vdd})
vsupdrv  vdddrv  0  {vdd}
vsupst   vddst   0  pwl(0 0 2n {vdd})

* ------------------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------------------
.include $ROOT/build/netlist/drivers.spice

* Flat pulses keep the levels of the operating points in the preset run. The
* start-up run turns them into pulse trains.
vupa   upa   0  dc 0      pulse(0 0 0 10p 10p 1n 4n)
vupba  upba  0  dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1n 4n)
vdna   dna   0  dc 0      pulse(0 0 0 10p 10p 1n 4n)
vdnba  dnba  0  dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1n 4n)
venab  ena   0  dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1n 4n)
vseta  seta  0  pulse(0 {vdd} 2n 20p 20p 32n 100n)

xdup   upa  up   vdddrv 0 drive
xdupb  upba upb  vdddrv 0 drive
xddn   dna  dn   vdddrv 0 drive
xddnb  dnba dnb  vdddrv 0 drive
xden   ena  cp_en vdddrv 0 drive
xdset  seta vset vdddrv 0 drive

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------
xbias vddbias 0 ibias irefb vmid vthl vthh bias
virefm irefb iref 0
xcp   vddcp 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp
xlpf  vctl vc1 0 lpf

* oscillator input diode on ibias, comparator gates on the thresholds
vibm   ibias ibiasd 0
nload  ibiasd ibiasd 0 0 nmos_lvt l=40n nfin=4
nthl   vdddrv vthl 0 0 nmos_lvt l=20n nfin=2
nthh   vdddrv vthh 0 0 nmos_lvt l=20n nfin=2

* ideal control voltage, released at 1 ns for the preset run
vforce vfrc 0 dc {0.5*vdd}
vfctl  fctl 0 pulse(1 0 1n 10p 10p 1 2)
sforce vfrc vctl fctl 0 swforce
.model swforce sw vt=0.5 vh=0 ron=1m roff=1e15

* start-up copy of the bias on a ramped supply
xbst  vddst 0 ibst irst vmidst vthlst vthhst bias
vibst  ibst ibstd 0
nldst  ibstd ibstd 0 0 nmos_lvt l=40n nfin=4
virst  irst irstd 0
nlrst  irstd irstd 0 0 nmos_lvt l=320n nfin=12

.control
set num_threads=1
option method=trap
destroy all
op
let vd = v(vddcp)
set vd = "$&vd"

* ------------------------------------------------------------------------------
* Window point vlo
* ------------------------------------------------------------------------------
let level = 0.25*$vd
alter vforce dc = level
alter vupa dc = $vd
alter vupba dc = 0
alter vdna dc = 0
alter vdnba dc = $vd
destroy all
op
let value = i(vforce)
set up_lo = "$&value"

alter vupa dc = 0
alter vupba dc = $vd
alter vdna dc = $vd
alter vdnba dc = 0
destroy all
op
let value = -i(vforce)
set dn_lo = "$&value"

alter vdna dc = 0
alter vdnba dc = $vd
destroy all
op
let value = 1e3*(v(xcp.vdmp) - v(vctl))
set track_lo = "$&value"

* ------------------------------------------------------------------------------
* Window point vmid
* ------------------------------------------------------------------------------
let level = 0.5*$vd
alter vforce dc = level
alter vupa dc = $vd
alter vupba dc = 0
alter vdna dc = 0
alter vdnba dc = $vd
destroy all
op
let value = i(vforce)
set up_mid = "$&value"

alter vupa dc = 0
alter vupba dc = $vd
alter vdna dc = $vd
alter vdnba dc = 0
destroy all
op
let value = -i(vforce)
set dn_mid = "$&value"

alter vdna dc = 0
alter vdnba dc = $vd
destroy all
op
let value = 1e3*(v(xcp.vdmp) - v(vctl))
set track_mid = "$&value"
let value = -1e6*i(vsupcp)*$vd
set cp_power = "$&value"
let value = -1e6*i(vsupbias)*$vd
set bias_power = "$&value"
let value = 1e6*i(virefm)
set iref = "$&value"
let value = 1e6*i(vibm)
set ibias = "$&value"

* ------------------------------------------------------------------------------
* Window point vhi
* ------------------------------------------------------------------------------
let level = 0.75*$vd
alter vforce dc = level
alter vupa dc = $vd
alter vupba dc = 0
alter vdna dc = 0
alter vdnba dc = $vd
destroy all
op
let value = i(vforce)
set up_hi = "$&value"

alter vupa dc = 0
alter vupba dc = $vd
alter vdna dc = $vd
alter vdnba dc = 0
destroy all
op
let value = -i(vforce)
set dn_hi = "$&value"

alter vdna dc = 0
alter vdnba dc = $vd
destroy all
op
let value = 1e3*(v(xcp.vdmp) - v(vctl))
set track_hi = "$&value"

* ------------------------------------------------------------------------------
* Amplifier loop gains
* ------------------------------------------------------------------------------
* A copy of this deck is loaded with each amplifier loop opened at its feedback
* gates by a 0 V source, with a current source beside it for Tian's double
* injection. The copy must reproduce the window points above before any figure
* is taken. It holds vctl through a resistor, because ngspice takes the ideal
* switch as open in AC.
* loop-break copies
listing deck > loopbreak.cir
shell 'sed -i -e "/^\.control/,/^\.endc/d" -e "s/^sforce vfrc vctl .*/rforce vfrc vctl 1m/" loopbreak.cir'
shell 'sed -e "s/^\(n[a-z0-9_]* [a-z0-9_]*\) vmidb /\1 vmidb_g /" loopbreak.cir > presetbreak.cir'
shell 'sed -i -e "s/^\.ends cp$/vbvmidb vmidb_g vmidb dc 0 ac 0\nibvmidb vss vmidb dc 0 ac 0\n.ends cp/" presetbreak.cir'
shell 'sed -i -e "s/^\(n[a-z0-9_]* [a-z0-9_]*\) \(vrep\|vdmp\|vx\) /\1 \2_g /" -e "s/^\(nmb2 pb\) nb /\1 nb_g /" loopbreak.cir'
shell 'sed -i -e "s/^\.ends cp$/vbvrep vrep_g vrep dc 0 ac 0\nibvrep vss vrep dc 0 ac 0\n.ends cp/" loopbreak.cir'
shell 'sed -i -e "s/^\.ends cp$/vbvdmp vdmp_g vdmp dc 0 ac 0\nibvdmp vss vdmp dc 0 ac 0\n.ends cp/" loopbreak.cir'
shell 'sed -i -e "s/^\.ends bias$/vbvx vx_g vx dc 0 ac 0\nibvx vss vx dc 0 ac 0\nvbnb nb_g nb dc 0 ac 0\nibnb vss nb dc 0 ac 0\n.ends bias/" loopbreak.cir'
set loops_match = 1

* The vmid buffer's break stays out of the first copy, where the buffer is off
* and its open gate stalls the operating point.
* states: 1 vlo and 2 vhi with the pump idle, 3 vmid, 4 vset high with vctl free
foreach copy 1 2
  if $copy = 1
    source loopbreak.cir
    set states = ( 1 2 3 )
  else
    source presetbreak.cir
    set states = ( 1 4 )
  end
  foreach state $states
    set cell = xcp
    set nodes = ( vrep vdmp )
    if $copy = 2
      set nodes = ( )
    end
    let level = 0.5*$vd
    if $state = 1
      let level = 0.25*$vd
    end
    if $state = 2
      let level = 0.75*$vd
    end
    if $state = 3
      set cell = xbias
      set nodes = ( vx nb )
    end
    alter vforce dc = level
    if $state = 4
      let top = $vd
      alter vseta dc = top
      alter rforce = 1e15
      set nodes = ( vmidb )
    end
    * operating point against the bench
    destroy all
    op
    let value = 1e3*(v(xcp.vdmp) - v(vctl))
    if $state = 1
      if abs(value - $track_lo) > 1e-3
        set loops_match = 0
      end
    end
    if $state = 2
      if abs(value - $track_hi) > 1e-3
        set loops_match = 0
      end
    end
    if $state = 3
      let value = 1e6*i(virefm)
      if abs(value - $iref) > 1e-4
        set loops_match = 0
      end
    end
    if $state = 4
      if abs(v(vctl) - v(vmid)) > 5m
        set loops_match = 0
      end
    end

    * voltage, then current injection
    foreach node $nodes
      alter @v.{$cell}.vb{$node}[acmag] = 1
      destroy all
      ac dec 40 1e4 1e11
      let vgain = -v({$cell}.{$node})/v({$cell}.{$node}_g)
      set injected = $curplot
      alter @v.{$cell}.vb{$node}[acmag] = 0
      alter @i.{$cell}.ib{$node}[acmag] = 1
      ac dec 40 1e4 1e11
      alter @i.{$cell}.ib{$node}[acmag] = 0
      let ix = -i(v.{$cell}.vb{$node})
      let igain = (1 - ix)/ix
      let vgain = {$injected}.vgain
      let gain = (vgain*igain - 1)/(vgain + igain + 2)
      let gain_db = db(gain)
      let phase = 180/pi*cph(gain)
      let phase = phase - 360*floor(phase[0]/360 + 0.5)
      * margin at the first crossing, with no return above unity
      let gain_dc = gain_db[0]
      let phase_dc = phase[0]
      let value = vecmax(gain_db)
      set peak_{$node}_{$state} = "$&value"
      set dc_{$node}_{$state} = "$&gain_dc"
      set sign_{$node}_{$state} = "$&phase_dc"
      if gain_dc > 0
        if abs(phase_dc) < 90
          let ugf = -1
          let lag = -1e3
          meas ac ugf when gain_db=0 fall=1
          meas ac lag find phase at=ugf
          let beyond = real(frequency) gt 1.01*ugf
          let rest = vecmax(gain_db*beyond - 1e3*(1 - beyond))
          if ugf > 0
            if lag > -1e3
              if rest < 0
                let value = 180 + lag
                set pm_{$node}_{$state} = "$&value"
                let value = 1e-6*ugf
                set ugf_{$node}_{$state} = "$&value"
              end
            end
          end
        end
      end
    end
  end
  remcirc
end

* ------------------------------------------------------------------------------
* Preset from 0.75 vdd and bias start-up
* ------------------------------------------------------------------------------
let level = 0.75*$vd
alter vforce dc = level
alter venab dc = 0
alter @venab[pulse] = [ 0 0 0 10p 10p 1n 4n ]
destroy all
tran 1p 35n 0 1p
meas tran vctl_end find v(vctl) at=34n
meas tran vc1_end find v(vc1) at=34n
meas tran vmid_end find v(vmid) at=34n
meas tran icp_vset avg i(vsupcp) from=24n to=34n
meas tran ibst_end find i(vibst) at=35n
meas tran irst_end find i(virst) at=35n
let threshold = 0.9*ibst_end
meas tran ibst_rise when i(vibst)=$&threshold rise=1
let threshold = 0.9*irst_end
meas tran irst_rise when i(virst)=$&threshold rise=1
let value = 1e3*(vctl_end - vmid_end)
set preset_vctl = "$&value"
let value = 1e3*(vc1_end - vmid_end)
set preset_vc1 = "$&value"
let error_vctl = abs(vctl_end - vmid_end)
let error_vc1 = abs(vc1_end - vmid_end)
let value = 1e3*(error_vctl + error_vc1 + abs(error_vctl - error_vc1))/2
set preset_err = "$&value"
let value = -1e6*icp_vset*$vd
set cp_vset_power = "$&value"
let value = 1e9*(ibst_rise + irst_rise + abs(ibst_rise - irst_rise))/2
set bias_start = "$&value"

* ------------------------------------------------------------------------------
* Charge after power-up, held vctl
* ------------------------------------------------------------------------------
* The pump and bias supplies ramp up from 0 V at 0.5 ns, cp_en rises at 1.5 ns
* and the pump sees up 20 ps longer than dn every 4 ns from 1 ns, as in the loop
* bench with its 20 ps step. The cycle of the 9 ns pulses, the first after the
* loop bench lets go of the filter, must bring the charge of a settled pump.
* C1 still charges through R1 from the held vctl, so its charge is added back.
alter vforce dc = 0.5*$vd
let top = $vd
alter @vsupcp[pwl] = [ 0 0 0.35n 0 0.65n $&top 100n $&top ]
alter @vsupbias[pwl] = [ 0 0 0.35n 0 0.65n $&top 100n $&top ]
alter @venab[pulse] = [ 0 $&top 1.5n 10p 10p 100n 200n ]
alter @vseta[pulse] = [ 0 0 0 20p 20p 32n 100n ]
alter @vfctl[pulse] = [ 1 1 0 10p 10p 1 2 ]
alter @vupa[pulse] = [ 0 $&top 1n 10p 10p 80p 4n ]
alter @vupba[pulse] = [ $&top 0 1n 10p 10p 80p 4n ]
alter @vdna[pulse] = [ 0 $&top 1n 10p 10p 60p 4n ]
alter @vdnba[pulse] = [ $&top 0 1n 10p 10p 60p 4n ]
destroy all
let start_charge = -1e30
let vc1_from = -1e30
let vc1_to = -1e30
tran 1p 11n 0 1p
meas tran start_charge integ i(vforce) from=7n to=11n
meas tran vc1_from find v(vc1) at=7n
meas tran vc1_to find v(vc1) at=11n
let stop = time[length(time) - 1]
let settled_q = $up_mid*20e-12
let usable = 0
if stop > 11e-9 - 1e-12
  if start_charge > -1e29
    if vc1_from > -1e29
      if vc1_to > -1e29
        let usable = 1
      end
    end
  end
end
if usable = 1
  let start_charge = start_charge + @c.xlpf.c1[capacitance]*(vc1_to - vc1_from)
  let value = 1e15*start_charge
  set start_charge = "$&value"
  let value = 100*start_charge/settled_q
  set start_gain = "$&value"
end

* ------------------------------------------------------------------------------
* Preset switch leakage at 125 C with the pump off
* ------------------------------------------------------------------------------
option temp=125
let level = 0.25*$vd
alter vforce dc = level
destroy all
op
let leak_lo = abs(i(vforce))
set leak_lo = "$&leak_lo"
let level = 0.75*$vd
alter vforce dc = level
destroy all
op
let leak_hi = abs(i(vforce))
let leak_lo = $leak_lo
let value = 1e9*(leak_lo + leak_hi + abs(leak_lo - leak_hi))/2
set leak = "$&value"

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
let up_lo_ua = 1e6*$up_lo
let dn_lo_ua = 1e6*$dn_lo
let mismatch_lo = 200*(up_lo_ua - dn_lo_ua)/(up_lo_ua + dn_lo_ua)
echo "icp_up_ua_vlo = $&up_lo_ua"
echo "icp_dn_ua_vlo = $&dn_lo_ua"
echo "mismatch_pct_vlo = $&mismatch_lo"
let up_mid_ua = 1e6*$up_mid
let dn_mid_ua = 1e6*$dn_mid
let mismatch_mid = 200*(up_mid_ua - dn_mid_ua)/(up_mid_ua + dn_mid_ua)
echo "icp_up_ua_vmid = $&up_mid_ua"
echo "icp_dn_ua_vmid = $&dn_mid_ua"
echo "mismatch_pct_vmid = $&mismatch_mid"
let up_hi_ua = 1e6*$up_hi
let dn_hi_ua = 1e6*$dn_hi
let mismatch_hi = 200*(up_hi_ua - dn_hi_ua)/(up_hi_ua + dn_hi_ua)
echo "icp_up_ua_vhi = $&up_hi_ua"
echo "icp_dn_ua_vhi = $&dn_hi_ua"
echo "mismatch_pct_vhi = $&mismatch_hi"
echo "buffer_err_mv_vlo = $track_lo"
echo "buffer_err_mv_vhi = $track_hi"
echo "preset_err_mv_vctl = $preset_vctl"
echo "preset_err_mv_vc1 = $preset_vc1"
echo "preset_err_mv = $preset_err"
echo "leak_na = $leak"
echo "bias_start_ns = $bias_start"
echo "start_charge_fc = $start_charge"
echo "start_gain_pct = $start_gain"
if $loops_match = 1
  if $?pm_vrep_1
    if $?pm_vrep_2
      let margin_lo = $pm_vrep_1
      let margin_hi = $pm_vrep_2
      set pm_vrep = $pm_vrep_2
      set ugf_vrep = $ugf_vrep_2
      if margin_lo < margin_hi
        set pm_vrep = $pm_vrep_1
        set ugf_vrep = $ugf_vrep_1
      end
    end
  end
  if $?pm_vdmp_1
    if $?pm_vdmp_2
      let margin_lo = $pm_vdmp_1
      let margin_hi = $pm_vdmp_2
      set pm_vdmp = $pm_vdmp_2
      set ugf_vdmp = $ugf_vdmp_2
      if margin_lo < margin_hi
        set pm_vdmp = $pm_vdmp_1
        set ugf_vdmp = $ugf_vdmp_1
      end
    end
  end
  if $?pm_vrep
    echo "pm_replica_deg = $pm_vrep"
    echo "ugf_replica_mhz = $ugf_vrep"
  end
  if $?pm_vdmp
    echo "pm_dump_deg = $pm_vdmp"
    echo "ugf_dump_mhz = $ugf_vdmp"
  end
  if $?pm_vmidb_4
    echo "pm_preset_deg = $pm_vmidb_4"
    echo "ugf_preset_mhz = $ugf_vmidb_4"
  end
  if $?pm_vx_3
    echo "pm_reference_deg = $pm_vx_3"
    echo "ugf_reference_mhz = $ugf_vx_3"
  end
  * the beta multiplier's loop is positive, so its gain must stay below unity
  if $?dc_nb_3
    let gain_dc = $dc_nb_3
    let phase_dc = $sign_nb_3
    if gain_dc > -20
      if abs(phase_dc) > 170
        echo "beta_loop_db = $peak_nb_3"
      end
    end
  end
end
echo "iref_ua = $iref"
echo "ibias_ua = $ibias"
echo "cp_power_uw = $cp_power"
echo "cp_vset_power_uw = $cp_vset_power"
echo "bias_power_uw = $bias_power"
.endc
.end
