cp bench -- pump currents, buffers, preset, leakage, bias start-up
* ------------------------------------------------------------------------------
* cp.sp  --  charge pump, loop filter and bias bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupcp   vddcp   0  {vdd}
vsupbias vddbias 0  {vdd}
vsupdrv  vdddrv  0  {vdd}
vsupst   vddst   0  pwl(0 0 2n {vdd})

* ------------------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------------------
.subckt cpbench_inv a y vdd
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a 0 0 nmos_lvt l=20n nfin=2
.ends
.subckt cpbench_drv a y vdd
x1 a m vdd cpbench_inv
x2 m y vdd cpbench_inv
.ends

vupa   upa   0  dc 0
vupba  upba  0  dc {vdd}
vdna   dna   0  dc 0
vdnba  dnba  0  dc {vdd}
venab  ena   0  dc {vdd}
vseta  seta  0  pulse(0 {vdd} 2n 20p 20p 32n 100n)

xdup   upa  up   vdddrv cpbench_drv
xdupb  upba upb  vdddrv cpbench_drv
xddn   dna  dn   vdddrv cpbench_drv
xddnb  dnba dnb  vdddrv cpbench_drv
xden   ena  cp_en vdddrv cpbench_drv
xdset  seta vset vdddrv cpbench_drv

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
* Preset from 0.75 vdd and bias start-up
* ------------------------------------------------------------------------------
let level = 0.75*$vd
alter vforce dc = level
alter venab dc = 0
destroy all
tran 1p 40n 0 1p
meas tran vctl_end find v(vctl) at=34n
meas tran vc1_end find v(vc1) at=34n
meas tran vmid_end find v(vmid) at=34n
meas tran icp_vset avg i(vsupcp) from=24n to=34n
meas tran ibst_end find i(vibst) at=40n
meas tran irst_end find i(virst) at=40n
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
echo "iref_ua = $iref"
echo "ibias_ua = $ibias"
echo "cp_power_uw = $cp_power"
echo "cp_vset_power_uw = $cp_vset_power"
echo "bias_power_uw = $bias_power"
.endc
.end
