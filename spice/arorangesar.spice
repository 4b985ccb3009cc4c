* arorangesar top level
.subckt arorangesar VINP VINN VREF IBIAS CLK RST_N RANGE TRIMH3 TRIMH2 TRIMH1 TRIMH0
+ TRIML3 TRIML2 TRIML1 TRIML0 DOUT EOC VDD VSS VDDH

* References
XBIAS IBIAS IBN0 IBN1 IBN2 IBN3 VDDH VSS ref_bias
XLADDER VREF RANGE TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ VSETP VSETN VSETCM VDD VSS ref_ladder
XREFP VSETP VREFP IBN0 VDDH VSS ref_follower
XREFN VSETN VREFN IBN1 VDDH VSS ref_follower
XREFCM VSETCM VCM IBN2 VDDH VSS ref_follower

* Clock distribution
XCLKBUF CLKB CLK VDD VSS sg13g2_buf_4
XDELAY CLKB CLKC IBN3 TRK VDD VSS sar_delay

* Comparator and its output buffers
XCMP TOPN TOPP CLKC OUTP OUTN VDD VSS sar_comparator
XCMPBUFP CMP OUTP VDD VSS sg13g2_buf_1
XCMPBUFN CMPN OUTN VDD VSS sg13g2_buf_1

* SAR logic in d_cosim
* Each output leaves through a dac_bridge whose ramp is the routed block's own output
* transition at its load, and a d_buffer before it gives the routed clock-to-output
* delay less the half ramp to the bridge's midpoint (benches/logic_timing.inc). The
* bridges drive the level shifters and the macro's ports directly, because the
* product has no cell between the routed block and them. The input bridge and the
* cosim output carry 1 ps, set here because XSPICE defaults to 1 ns.
* Hazard: this deck stopped one crossing run (fast_hot_low_supply, high range)
* with "timestep too small" 0.4 ns after a comparator decision, and with 0.1 ns
* in the input bridge and the cosim it stopped the tt run of the low range the
* same way. The cause is not found yet (signoff/pending, converter_timestep_stop).
ATOLOGIC [CLKB RST_N CMP] [CLK_D RST_N_D CMP_D] to_logic
AFROMLOGIC [CLK_D RST_N_D CMP_D] [TRK_Q TRKT_Q HI6_Q HI5_Q HI4_Q HI3_Q HI2_Q HI1_Q HI0_Q
+ LO6_Q LO5_Q LO4_Q LO3_Q LO2_Q LO1_Q LO0_Q EOC_Q DOUT_Q] null sar_logic
ADTRK TRK_Q TRK_D routed_trk
ADTRKT TRKT_Q TRKT_D routed_trktop
ADHI6 HI6_Q HI6_D routed_hi
ADHI5 HI5_Q HI5_D routed_hi
ADHI4 HI4_Q HI4_D routed_hi
ADHI3 HI3_Q HI3_D routed_hi
ADHI2 HI2_Q HI2_D routed_hi
ADHI1 HI1_Q HI1_D routed_hi
ADHI0 HI0_Q HI0_D routed_hi
ADLO6 LO6_Q LO6_D routed_lo
ADLO5 LO5_Q LO5_D routed_lo
ADLO4 LO4_Q LO4_D routed_lo
ADLO3 LO3_Q LO3_D routed_lo
ADLO2 LO2_Q LO2_D routed_lo
ADLO1 LO1_Q LO1_D routed_lo
ADLO0 LO0_Q LO0_D routed_lo
ADEOC EOC_Q EOC_D routed_eoc
ADDOUT DOUT_Q DOUT_D routed_dout
ATOTRK [TRK_D] [TRK] to_trk
ATOTRKT [TRKT_D] [TRKT] to_trktop
ATOHI [HI6_D HI5_D HI4_D HI3_D HI2_D HI1_D HI0_D] [HI6 HI5 HI4 HI3 HI2 HI1 HI0] to_hi
ATOLO [LO6_D LO5_D LO4_D LO3_D LO2_D LO1_D LO0_D] [LO6 LO5 LO4 LO3 LO2 LO1 LO0] to_lo
ATOEOC [EOC_D] [EOC] to_eoc
ATODOUT [DOUT_D] [DOUT] to_dout
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_logic.so" delay=1p
.model routed_trk d_buffer(rise_delay={logic_trk_delay - logic_trk_ramp/2} fall_delay={logic_trk_delay - logic_trk_ramp/2})
.model routed_trktop d_buffer(rise_delay={logic_trktop_delay - logic_trktop_ramp/2} fall_delay={logic_trktop_delay - logic_trktop_ramp/2})
.model routed_hi d_buffer(rise_delay={logic_hi_delay - logic_hi_ramp/2} fall_delay={logic_hi_delay - logic_hi_ramp/2})
.model routed_lo d_buffer(rise_delay={logic_lo_delay - logic_lo_ramp/2} fall_delay={logic_lo_delay - logic_lo_ramp/2})
.model routed_eoc d_buffer(rise_delay={logic_eoc_delay - logic_eoc_ramp/2} fall_delay={logic_eoc_delay - logic_eoc_ramp/2})
.model routed_dout d_buffer(rise_delay={logic_dout_delay - logic_dout_ramp/2} fall_delay={logic_dout_delay - logic_dout_ramp/2})
.model to_trk dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_trk_ramp} t_fall={logic_trk_ramp})
.model to_trktop dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_trktop_ramp} t_fall={logic_trktop_ramp})
.model to_hi dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_hi_ramp} t_fall={logic_hi_ramp})
.model to_lo dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_lo_ramp} t_fall={logic_lo_ramp})
.model to_eoc dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_eoc_ramp} t_fall={logic_eoc_ramp})
.model to_dout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_dout_ramp} t_fall={logic_dout_ramp})

* Sampling network
XNET VINP VINN TRK TRKT HI6 HI5 HI4 HI3 HI2 HI1 HI0 LO6 LO5 LO4 LO3 LO2 LO1 LO0
+ VREFP VCM VREFN TOPP TOPN VDD VDDH VSS sar_sampling_network

* Estimated wire loads of the references, inputs and clocks
XWVREFP VREFP VSS cparasitic c=150f
XWVREFN VREFN VSS cparasitic c=150f
XWVCM VCM VSS cparasitic c=150f
XWVINP VINP VSS cparasitic c=50f
XWVINN VINN VSS cparasitic c=50f
XWCLK CLKB VSS cparasitic c=20f
* The logic's clock port drives the eight leaf buffers of its tree (no root buffer,
* scripts/flow_post_cts.tcl), 0.09 to 0.10 pF with its wire in the routed block
XWCLKLOGIC CLKB VSS cparasitic c=100f
XWCLKC CLKC VSS cparasitic c=20f
.ends arorangesar
