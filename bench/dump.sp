dump bench -- dump node against vctl through a 2 ns pulse at the middle-half ends
* ------------------------------------------------------------------------------
* dump.sp  --  dump buffer excursion bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and held control voltages
* ------------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vlo    vctlo 0  {0.375*vdd}
vhi    vctho 0  {0.625*vdd}
vena   ena   0  {vdd}
vseta  seta  0  0

* ------------------------------------------------------------------------------
* Pulses
* ------------------------------------------------------------------------------
* up for 2 ns from 0.5 ns, then dn for 2 ns from 4 ns. The pump is idle before,
* between and after, so the dump node carries a full pump current only while
* one switch pair is on vctl.
vupa   upa   0  pulse(0 {vdd} 0.5n 20p 20p 2n 100n)
vupba  upba  0  pulse({vdd} 0 0.5n 20p 20p 2n 100n)
vdna   dna   0  pulse(0 {vdd} 4n 20p 20p 2n 100n)
vdnba  dnba  0  pulse({vdd} 0 4n 20p 20p 2n 100n)

.include $ROOT/build/netlist/drivers.spice
xdup   upa   up    vdd 0 drive
xdupb  upba  upb   vdd 0 drive
xddn   dna   dn    vdd 0 drive
xddnb  dnba  dnb   vdd 0 drive
xden   ena   cp_en vdd 0 drive
xdset  seta  vset  vdd 0 drive

* ------------------------------------------------------------------------------
* Pumps under test
* ------------------------------------------------------------------------------
* One pump with its own bias at each end of the middle half. vctl and vc1 are
* held by ideal sources, so the pump current leaves through them.
xbiaslo vdd 0 ibiaslo ireflo vmidlo vthllo vthhlo bias
xcplo   vdd 0 up upb dn dnb cp_en vset vmidlo ireflo vctlo vctlo cp
nldlo   ibiaslo ibiaslo 0 0 nmos_lvt l=40n nfin=4

xbiashi vdd 0 ibiashi irefhi vmidhi vthlhi vthhhi bias
xcphi   vdd 0 up upb dn dnb cp_en vset vmidhi irefhi vctho vctho cp
nldhi   ibiashi ibiashi 0 0 nmos_lvt l=40n nfin=4

* Without a hint the operating point at ff failed in gmin and source stepping.
.nodeset v(xcplo.vdmp)={0.375*vdd} v(xcplo.vrep)={0.375*vdd}
.nodeset v(xcphi.vdmp)={0.625*vdd} v(xcphi.vrep)={0.625*vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* abstol and KLU as in the offset bench. With the defaults the transient stopped
* at 42 fs with a time step too small. The 10 ps step moved the largest
* excursion by under 1 mV against a 1 ps step at tt.
.control
option method=trap abstol=1e-11 klu
let stop = 6.5e-9
tran 10p 6.5n 0 10p
let last = length(time) - 1
let reached = time[last]

* ------------------------------------------------------------------------------
* Excursions
* ------------------------------------------------------------------------------
* Each window runs from a pulse's rising edge to 0.5 ns after its falling edge.
* The figures are printed only from a run that reached its end.
if reached > stop - 1p
  let error_lo = 1e3*(v(xcplo.vdmp) - v(vctlo))
  let error_hi = 1e3*(v(xcphi.vdmp) - v(vctho))
  let up_window = (time ge 0.5n) and (time le 3n)
  let dn_window = (time ge 4n) and (time le 6.5n)
  let up_lo = vecmax(abs(error_lo)*up_window)
  let dn_lo = vecmax(abs(error_lo)*dn_window)
  let up_hi = vecmax(abs(error_hi)*up_window)
  let dn_hi = vecmax(abs(error_hi)*dn_window)
  let idle_lo = error_lo[0]
  let idle_hi = error_hi[0]
  let worst = max(max(up_lo, dn_lo), max(up_hi, dn_hi))
  echo "dump_idle_mv_vlo = $&idle_lo"
  echo "dump_idle_mv_vhi = $&idle_hi"
  echo "dump_up_mv_vlo = $&up_lo"
  echo "dump_dn_mv_vlo = $&dn_lo"
  echo "dump_up_mv_vhi = $&up_hi"
  echo "dump_dn_mv_vhi = $&dn_hi"
  echo "dump_excursion_mv = $&worst"
end
.endc
.end
