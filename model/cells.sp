* ------------------------------------------------------------------------------
* cells.sp  --  behavioural stand-ins with the cells' own ports
* ------------------------------------------------------------------------------
* Each subcircuit replaces the cell of the same name without the model_ prefix
* in the top level, so transistor blocks can be swapped in one at a time.
* The detector ignores pc_en; its mode is set by the blind parameter. Logic
* levels are smooth functions, because a step in a B source stalls the step
* control.

* ------------------------------------------------------------------------------
* Shared bridges
* ------------------------------------------------------------------------------
.model model_slice  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model model_level  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+                              t_rise=10p t_fall=10p)
.model model_invert d_inverter(rise_delay=1p fall_delay=1p input_load=1f)

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
.subckt model_pfd vdd vss ref fb pc_en up upb dn dnb tres=50p blind=30p
ain   [ref fb] [ref_d fb_d] model_slice
xcore ref_d fb_d up_d dn_d lasova_model_pfd tres={tres} blind={blind}
aupb  up_d upb_d model_invert
adnb  dn_d dnb_d model_invert
aout  [up_d upb_d dn_d dnb_d] [up upb dn dnb] model_level
.ends model_pfd

* ------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------
* The vset switches are 1 k each, which presets C1 within 15 ns.
.subckt model_cp vdd vss up upb dn dnb cp_en vset vmid iref vctl vc1 icp={loop_icp}
bpump vss vctl i = {icp} * v(cp_en, vss) / v(vdd, vss) * (v(up, vss) - v(dn, vss)) / v(vdd, vss)
bset1 vctl vmid i = v(vset, vss) / v(vdd, vss) * v(vctl, vmid) / 1k
bset2 vc1  vmid i = v(vset, vss) / v(vdd, vss) * v(vc1, vmid) / 1k
rref  iref vss 10k
.ends model_cp

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
.subckt model_lpf vctl vc1 vss
xcore vctl vc1 vss lasova_model_lpf
.ends model_lpf

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
.subckt model_vco vdd vss vctl band3 band2 band1 band0 ibias out
Nosc  vdd vss vctl band3 band2 band1 band0 out model_oscillator
rbias ibias vss 10k
.model model_oscillator lasova_vco
.ends model_vco

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
.subckt model_div2 vdd vss in out
xcore in out_d lasova_model_div2
aout  [out_d] [out] model_level
.ends model_div2

.subckt model_divn vdd vss in p2 p1 p0 bandin3 bandin2 bandin1 bandin0 load
+ band3 band2 band1 band0 fb
ain   [in p2 p1 p0 bandin3 bandin2 bandin1 bandin0]
+     [in_d p2_d p1_d p0_d bandin3_d bandin2_d bandin1_d bandin0_d] model_slice
xcore in_d p2_d p1_d p0_d bandin3_d bandin2_d bandin1_d bandin0_d
+     band3_d band2_d band1_d band0_d fb_d lasova_model_divn
aout  [band3_d band2_d band1_d band0_d fb_d] [band3 band2 band1 band0 fb] model_level
rload load vss 1meg
.ends model_divn

* ------------------------------------------------------------------------------
* Bias, monitor and output buffer
* ------------------------------------------------------------------------------
.subckt model_bias vdd vss ibias iref vmid vthl vthh
emid  vmid vss vdd vss 0.5
elow  vthl vss vdd vss 0.375
ehigh vthh vss vdd vss 0.625
iosc  vdd ibias 10u
iref  vdd iref  10u
.ends model_bias

.subckt model_vmon vdd vss ref vctl vthl vthh vlow vhigh
blow  vlow  vss v = 0.5 * v(vdd, vss) * (1 + tanh((v(vthl, vss) - v(vctl, vss)) / 5m))
bhigh vhigh vss v = 0.5 * v(vdd, vss) * (1 + tanh((v(vctl, vss) - v(vthh, vss)) / 5m))
rref  ref vss 1meg
.ends model_vmon

.subckt model_buf vdd vss in clk_en clk
bclk  clk vss v = v(in, vss) * 0.5 * (1 + tanh((v(clk_en, vss) - 0.5 * v(vdd, vss)) / 20m))
.ends model_buf
