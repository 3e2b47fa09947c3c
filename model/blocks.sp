* ------------------------------------------------------------------------------
* blocks.sp  --  behavioural detector, pump, filter and dividers
* ------------------------------------------------------------------------------
* Digital nodes are XSPICE event nodes. Every gate and bridge delay is set here,
* because the XSPICE default of 1 ns would swamp the loop. The corner's vdd,
* rfac and cfac come from the deck that includes this file.

.include ../spice/loop_values.sp

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
* Two latches with a delayed reset. The up and dn pulses at lock are tres wide.
* The reset stays asserted for the blind zone of the mode that pc_en selects,
* and an input edge that arrives meanwhile is lost. Each mode has its own reset
* path, and the selector takes one gate delay from the AND, so the latches, the
* gate and the selector still add up to four gate delays either way. tres and
* both blind zones must exceed 4 gate + 1 ps.
.subckt lasova_model_pfd ref fb pc_en up dn tres=50p blind_fast=30p blind_fallback=80p gate=5p
ahigh     one pfd_high
aup       one ref NULL reset up   NULL pfd_latch
adn       one fb  NULL reset dn   NULL pfd_latch
aboth     [up dn] both pfd_and
afast     both reset_fast pfd_fast
afallback both reset_fallback pfd_fallback
aselect   [pc_en reset_fast reset_fallback] reset pfd_select

* The selector table takes pc_en as its least significant input.
.model pfd_high     d_pullup(load=1f)
.model pfd_latch    d_dff(clk_delay={gate} set_delay={gate} reset_delay={gate} rise_delay={gate} fall_delay={gate} ic=0)
.model pfd_and      d_and(rise_delay={gate} fall_delay={gate} input_load=1f)
.model pfd_fast     d_buffer(rise_delay={tres-4*gate} fall_delay={blind_fast-4*gate} input_load=1f)
.model pfd_fallback d_buffer(rise_delay={tres-4*gate} fall_delay={blind_fallback-4*gate} input_load=1f)
.model pfd_select   d_lut(table_values="00011011" rise_delay={gate} fall_delay={gate} input_load=1f)
.ends lasova_model_pfd

* ------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------
* Source and sink differ by ioff (Iup - Idn), ileak flows into vctl at all times.
.subckt lasova_model_cp up dn vctl icp={loop_icp} ioff=0 ileak=0
aswitch [up dn] [upa dna] cp_switch
bpump 0 vctl i = (icp + ioff/2)*v(upa) - (icp - ioff/2)*v(dna) + ileak

.model cp_switch dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=10p t_fall=10p)
.ends lasova_model_cp

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
.subckt lasova_model_lpf vctl vc1 vss r1={loop_r1} c1={loop_c1} c2={loop_c2}
rr1 vctl vc1 {r1*rfac}
cc1 vc1  vss {c1*cfac}
cc2 vctl vss {c2*cfac}
.ends lasova_model_lpf

* ------------------------------------------------------------------------------
* Divide by two
* ------------------------------------------------------------------------------
* The oscillator output is sliced at half supply. The bridge decides at the
* simulator's own time points, so an edge can be late by up to one step.
.subckt lasova_model_div2 in out start=0
aslice [in] [clock] div2_slice
atoggle outb clock NULL NULL out outb div2_flop

.model div2_slice adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model div2_flop  d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={start})
.ends lasova_model_div2

* ------------------------------------------------------------------------------
* Programmable divider, 7 to 14
* ------------------------------------------------------------------------------
* Down counter that loads 7 + p at its terminal count (count 1) and takes bandin
* into the band register on the same edge, so ratio and band change together.
* fb is the registered terminal count. count3..count0 set the first count and
* start3..start0 the first band.
.subckt lasova_model_divn in p2 p1 p0 bandin3 bandin2 bandin1 bandin0
+ band3 band2 band1 band0 fb
+ count3=0 count2=0 count1=1 count0=1 start3=0 start2=1 start1=0 start0=0

* terminal count and next count
aterminal [c0 c1 c2 c3] last divn_last
adown0 [c0 c1 c2 c3] down0 divn_down0
adown1 [c0 c1 c2 c3] down1 divn_down1
adown2 [c0 c1 c2 c3] down2 divn_down2
adown3 [c0 c1 c2 c3] down3 divn_down3
aload0 [p0 p1 p2] load0 divn_load0
aload1 [p0 p1 p2] load1 divn_load1
aload2 [p0 p1 p2] load2 divn_load2
aload3 [p0 p1 p2] load3 divn_load3
anext0 [last load0 down0] next0 divn_mux
anext1 [last load1 down1] next1 divn_mux
anext2 [last load2 down2] next2 divn_mux
anext3 [last load3 down3] next3 divn_mux

* count register
acount0 next0 in NULL NULL c0 NULL divn_count0
acount1 next1 in NULL NULL c1 NULL divn_count1
acount2 next2 in NULL NULL c2 NULL divn_count2
acount3 next3 in NULL NULL c3 NULL divn_count3

* band register, loaded at the terminal count
aband0 [last bandin0 band0] bnext0 divn_mux
aband1 [last bandin1 band1] bnext1 divn_mux
aband2 [last bandin2 band2] bnext2 divn_mux
aband3 [last bandin3 band3] bnext3 divn_mux
abreg0 bnext0 in NULL NULL band0 NULL divn_band0
abreg1 bnext1 in NULL NULL band1 NULL divn_band1
abreg2 bnext2 in NULL NULL band2 NULL divn_band2
abreg3 bnext3 in NULL NULL band3 NULL divn_band3

* feedback output
afb last in NULL NULL fb NULL divn_fb

* Tables are indexed with the first input as the least significant bit.
.model divn_last  d_lut(table_values="0100000000000000" rise_delay=10p fall_delay=10p input_load=1f)
.model divn_down0 d_lut(table_values="1010101010101010" rise_delay=10p fall_delay=10p input_load=1f)
.model divn_down1 d_lut(table_values="1001100110011001" rise_delay=10p fall_delay=10p input_load=1f)
.model divn_down2 d_lut(table_values="1000011110000111" rise_delay=10p fall_delay=10p input_load=1f)
.model divn_down3 d_lut(table_values="1000000001111111" rise_delay=10p fall_delay=10p input_load=1f)
.model divn_load0 d_lut(table_values="10101010"         rise_delay=10p fall_delay=10p input_load=1f)
.model divn_load1 d_lut(table_values="10011001"         rise_delay=10p fall_delay=10p input_load=1f)
.model divn_load2 d_lut(table_values="10000111"         rise_delay=10p fall_delay=10p input_load=1f)
.model divn_load3 d_lut(table_values="01111111"         rise_delay=10p fall_delay=10p input_load=1f)
.model divn_mux   d_lut(table_values="00011011"         rise_delay=10p fall_delay=10p input_load=1f)

.model divn_count0 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={count0})
.model divn_count1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={count1})
.model divn_count2 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={count2})
.model divn_count3 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={count3})
.model divn_band0  d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={start0})
.model divn_band1  d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={start1})
.model divn_band2  d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={start2})
.model divn_band3  d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic={start3})
.model divn_fb     d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.ends lasova_model_divn
