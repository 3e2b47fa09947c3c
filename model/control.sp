* ------------------------------------------------------------------------------
* control.sp  --  behavioural pump gate, preset, divider registers, monitor
* ------------------------------------------------------------------------------
* Every gate and bridge delay is set, because the XSPICE default is 1 ns.

* ------------------------------------------------------------------------------
* Gated charge pump
* ------------------------------------------------------------------------------
* cp_en low steers both currents away; ileak flows into vctl at all times. The
* source fades within about 50 mV of vdd and the sink within 50 mV of ground, as
* their devices leave saturation, so a loop that cannot lock rails at the supply.
.subckt lasova_model_gated_cp up dn enable vctl icp={loop_icp} ioff=0 ileak=0
aswitch [up dn enable] [upa dna enablea] gated_switch
bpump 0 vctl i = v(enablea)*((icp + ioff/2)*v(upa)*headroom(vdd - v(vctl))
+                - (icp - ioff/2)*v(dna)*headroom(v(vctl))) + ileak
.func headroom(v) {0.5 + 0.5*tanh((v - 0.05)/0.015)}

.model gated_switch dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=10p t_fall=10p)
.ends lasova_model_gated_cp

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------
* vset ties vctl and vc1 to vmid, each through the switch resistance that the
* pump bench's preset error gives.
.subckt lasova_model_preset vset vctl vc1 vmid rset=1k
aset [vset] [setv] preset_level
sctl vctl vmid setv 0 preset_switch
svc1 vc1  vmid setv 0 preset_switch

.model preset_level  dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=10p t_fall=10p)
.model preset_switch sw(vt=0.5 vh=0 ron={rset} roff=1e12)
.ends lasova_model_preset

* ------------------------------------------------------------------------------
* Divider registers
* ------------------------------------------------------------------------------
* p and bandin are copied at the first fb edge after a load toggle. The 1 ns
* on load stands for the divider's two-flop synchroniser at its own clock.
.subckt lasova_model_divreg fb load p2 p1 p0 bandin3 bandin2 bandin1 bandin0
+ pr2 pr1 pr0 band3 band2 band1 band0

aload  load loadd divreg_sync
aseen  loadd fb NULL NULL seen NULL divreg_seen
atake  [loadd seen] take divreg_xor

amux_p2 [take p2 pr2] np2 divreg_mux
amux_p1 [take p1 pr1] np1 divreg_mux
amux_p0 [take p0 pr0] np0 divreg_mux
amux_b3 [take bandin3 band3] nb3 divreg_mux
amux_b2 [take bandin2 band2] nb2 divreg_mux
amux_b1 [take bandin1 band1] nb1 divreg_mux
amux_b0 [take bandin0 band0] nb0 divreg_mux

areg_p2 np2 fb NULL NULL pr2   NULL divreg_low
areg_p1 np1 fb NULL NULL pr1   NULL divreg_low
areg_p0 np0 fb NULL NULL pr0   NULL divreg_low
areg_b3 nb3 fb NULL NULL band3 NULL divreg_high
areg_b2 nb2 fb NULL NULL band2 NULL divreg_high
areg_b1 nb1 fb NULL NULL band1 NULL divreg_high
areg_b0 nb0 fb NULL NULL band0 NULL divreg_high

* The mux table takes its first input as the select, as in blocks.sp.
.model divreg_sync d_buffer(rise_delay=1n fall_delay=1n input_load=1f)
.model divreg_xor  d_xor(rise_delay=1p fall_delay=1p input_load=1f)
.model divreg_mux  d_lut(table_values="00011011" rise_delay=1p fall_delay=1p input_load=1f)
.model divreg_seen d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model divreg_low  d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model divreg_high d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.ends lasova_model_divreg

* ------------------------------------------------------------------------------
* Control window monitor
* ------------------------------------------------------------------------------
* Two comparators at 0.375 and 0.625 vdd, sampled on the rising edge of ref.
* The flops switch 1 ns after the edge. d_cosim drops an input change that
* falls in the time step of a ref edge on which the controller's outputs
* change, and a step is at most 200 ps long, so the change lands in a later
* step. The controller registers vlow and vhigh a cycle later either way.
.subckt lasova_model_vmon ref vctl vlow vhigh
alower [vctl] [above_low]  vmon_lower
aupper [vctl] [above_high] vmon_upper
alow   above_low  ref NULL NULL NULL vlow  vmon_flop
ahigh  above_high ref NULL NULL vhigh NULL vmon_flop

.model vmon_lower   adc_bridge(in_low={0.375*vdd} in_high={0.375*vdd} rise_delay=1p fall_delay=1p)
.model vmon_upper   adc_bridge(in_low={0.625*vdd} in_high={0.625*vdd} rise_delay=1p fall_delay=1p)
.model vmon_flop    d_dff(clk_delay=1n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.ends lasova_model_vmon
