* ------------------------------------------------------------------------------
* lasova_pll.sp  --  PLL top level
* ------------------------------------------------------------------------------
.subckt lasova_pll vdd vss ref fb clk clk_en band3 band2 band1 band0 p2 p1 p0 load
+ pc_en cp_en vset bias_fast vlow vhigh

* bias and references
xbias  vdd vss ibias iref vmid vthl vthh                    bias

* detector, pump and filter
xpfd   vdd vss ref fb pc_en up upb dn dnb                   pfd
xcp    vdd vss up upb dn dnb cp_en vset vmid iref vctl vc1  cp
xlpf   vctl vc1 vss                                         lpf

* oscillator and dividers
xvco   vdd vss vctl vband3 vband2 vband1 vband0 ibias osc   vco
xdiv2  vdd vss osc half                                     div2
xdivn  vdd vss half p2 p1 p0 band3 band2 band1 band0 load
+      vband3 vband2 vband1 vband0 fb                       divn

* control window monitor and output
xvmon  vdd vss ref vctl vthl vthh vlow vhigh                vmon
xbuf   vdd vss osc clk_en clk                               buf

* wire loads
Cwl_ibias  ibias  vss {0.15f*wl}
Cwl_iref   iref   vss {0.15f*wl}
Cwl_vmid   vmid   vss {0.15f*wl}
Cwl_vthl   vthl   vss {0.15f*wl}
Cwl_vthh   vthh   vss {0.15f*wl}
Cwl_up     up     vss {0.15f*wl}
Cwl_upb    upb    vss {0.15f*wl}
Cwl_dn     dn     vss {0.15f*wl}
Cwl_dnb    dnb    vss {0.15f*wl}
Cwl_vctl   vctl   vss {0.15f*wl}
Cwl_vc1    vc1    vss {0.15f*wl}
Cwl_vband3 vband3 vss {0.15f*wl}
Cwl_vband2 vband2 vss {0.15f*wl}
Cwl_vband1 vband1 vss {0.15f*wl}
Cwl_vband0 vband0 vss {0.15f*wl}
Cwl_osc    osc    vss {0.15f*wl}
Cwl_half   half   vss {0.15f*wl}
.ends
