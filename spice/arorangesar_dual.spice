* arorangesar_dual top level, channels A (I) and B (Q) on one set of reference drivers
.subckt arorangesar_dual VINAP VINAN VINBP VINBN VREF IBIAS CLK RST_N RANGE TRIMH3 TRIMH2 TRIMH1 TRIMH0
+ TRIML3 TRIML2 TRIML1 TRIML0 DOUTA DOUTB EOC VDD VSS VDDH

* References
* Both channels take charge from VREFP and give it to VREFN at every DAC step, so
* their kicks add on those two lines, and their main followers run at 400 uA in
* place of 300 uA. VCM keeps its 100 uA, because its kicks reach both top plates alike.
XBIAS IBIAS IBN0 IBN1 IBN2 IBN3 VDDH VSS ref_bias
XLADDER VREF RANGE TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ VSETP VSETN VSETCM VDD VSS ref_ladder
XREFP VSETP VREFP IBN0 VDDH VSS ref_follower params: main_fingers=160 sink_fingers=200
XREFN VSETN VREFN IBN1 VDDH VSS ref_follower params: main_fingers=160 sink_fingers=200
XREFCM VSETCM VCM IBN2 VDDH VSS ref_follower

* Clock distribution
* One sar_delay clocks both comparators. Its driver takes the second clock input
* and the longer wire with t_d 35 to 55 ps longer and a 10 to 90 % edge of at most
* 0.26 ns (ss_cold).
XCLKBUF CLKB CLK VDD VSS sg13g2_buf_4
XDELAY CLKB CLKC IBN3 TRK VDD VSS sar_delay

* Comparators and their output buffers
XCMPA TOPAN TOPAP CLKC OUTAP OUTAN VDD VSS sar_comparator
XCMPBUFAP CMPA OUTAP VDD VSS sg13g2_buf_1
XCMPBUFAN CMPAN OUTAN VDD VSS sg13g2_buf_1
XCMPB TOPBN TOPBP CLKC OUTBP OUTBN VDD VSS sar_comparator
XCMPBUFBP CMPB OUTBP VDD VSS sg13g2_buf_1
XCMPBUFBN CMPBN OUTBN VDD VSS sg13g2_buf_1

* Dual SAR logic in d_cosim
* Bridges and routed delays as in spice/arorangesar.spice, with a delay and a ramp
* for each output group of the dual block (benches/dual_fixture.inc).
* ngspice's Verilator shim reads no more than 32 output bits, so the cosim wrapper
* leaves trk out, and TRK is driven from trk_top, which the sequencer sets exactly as
* trk, through trk's own routed delay and ramp.
ATOLOGIC [CLKB RST_N CMPA CMPB] [CLK_D RST_N_D CMPA_D CMPB_D] to_logic
AFROMLOGIC [CLK_D RST_N_D CMPA_D CMPB_D] [TRKT_Q HIA6_Q HIA5_Q HIA4_Q HIA3_Q HIA2_Q HIA1_Q HIA0_Q LOA6_Q LOA5_Q LOA4_Q LOA3_Q LOA2_Q LOA1_Q LOA0_Q
+ HIB6_Q HIB5_Q HIB4_Q HIB3_Q HIB2_Q HIB1_Q HIB0_Q LOB6_Q LOB5_Q LOB4_Q LOB3_Q LOB2_Q LOB1_Q LOB0_Q EOC_Q DOUTA_Q DOUTB_Q] null sar_logic_dual
ADTRK TRKT_Q TRK_D routed_trk
ADTRKT TRKT_Q TRKT_D routed_trktop
ADHIA6 HIA6_Q HIA6_D routed_hi_a
ADHIA5 HIA5_Q HIA5_D routed_hi_a
ADHIA4 HIA4_Q HIA4_D routed_hi_a
ADHIA3 HIA3_Q HIA3_D routed_hi_a
ADHIA2 HIA2_Q HIA2_D routed_hi_a
ADHIA1 HIA1_Q HIA1_D routed_hi_a
ADHIA0 HIA0_Q HIA0_D routed_hi_a
ADLOA6 LOA6_Q LOA6_D routed_lo_a
ADLOA5 LOA5_Q LOA5_D routed_lo_a
ADLOA4 LOA4_Q LOA4_D routed_lo_a
ADLOA3 LOA3_Q LOA3_D routed_lo_a
ADLOA2 LOA2_Q LOA2_D routed_lo_a
ADLOA1 LOA1_Q LOA1_D routed_lo_a
ADLOA0 LOA0_Q LOA0_D routed_lo_a
ADHIB6 HIB6_Q HIB6_D routed_hi_b
ADHIB5 HIB5_Q HIB5_D routed_hi_b
ADHIB4 HIB4_Q HIB4_D routed_hi_b
ADHIB3 HIB3_Q HIB3_D routed_hi_b
ADHIB2 HIB2_Q HIB2_D routed_hi_b
ADHIB1 HIB1_Q HIB1_D routed_hi_b
ADHIB0 HIB0_Q HIB0_D routed_hi_b
ADLOB6 LOB6_Q LOB6_D routed_lo_b
ADLOB5 LOB5_Q LOB5_D routed_lo_b
ADLOB4 LOB4_Q LOB4_D routed_lo_b
ADLOB3 LOB3_Q LOB3_D routed_lo_b
ADLOB2 LOB2_Q LOB2_D routed_lo_b
ADLOB1 LOB1_Q LOB1_D routed_lo_b
ADLOB0 LOB0_Q LOB0_D routed_lo_b
ADEOC EOC_Q EOC_D routed_eoc
ADDOUTA DOUTA_Q DOUTA_D routed_dout_a
ADDOUTB DOUTB_Q DOUTB_D routed_dout_b
ATOTRK [TRK_D] [TRK] to_trk
ATOTRKT [TRKT_D] [TRKT] to_trktop
ATOHIA [HIA6_D HIA5_D HIA4_D HIA3_D HIA2_D HIA1_D HIA0_D] [HIA6 HIA5 HIA4 HIA3 HIA2 HIA1 HIA0] to_hi_a
ATOLOA [LOA6_D LOA5_D LOA4_D LOA3_D LOA2_D LOA1_D LOA0_D] [LOA6 LOA5 LOA4 LOA3 LOA2 LOA1 LOA0] to_lo_a
ATOHIB [HIB6_D HIB5_D HIB4_D HIB3_D HIB2_D HIB1_D HIB0_D] [HIB6 HIB5 HIB4 HIB3 HIB2 HIB1 HIB0] to_hi_b
ATOLOB [LOB6_D LOB5_D LOB4_D LOB3_D LOB2_D LOB1_D LOB0_D] [LOB6 LOB5 LOB4 LOB3 LOB2 LOB1 LOB0] to_lo_b
ATOEOC [EOC_D] [EOC] to_eoc
ATODOUTA [DOUTA_D] [DOUTA] to_dout_a
ATODOUTB [DOUTB_D] [DOUTB] to_dout_b
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sar_logic_dual d_cosim simulation="$ROOT/build/cosim/sar_logic_dual.so" delay=1p
.model routed_trk d_buffer(rise_delay={logic_trk_delay - logic_trk_ramp/2} fall_delay={logic_trk_delay - logic_trk_ramp/2})
.model routed_trktop d_buffer(rise_delay={logic_trktop_delay - logic_trktop_ramp/2} fall_delay={logic_trktop_delay - logic_trktop_ramp/2})
.model routed_hi_a d_buffer(rise_delay={logic_hi_a_delay - logic_hi_a_ramp/2} fall_delay={logic_hi_a_delay - logic_hi_a_ramp/2})
.model routed_lo_a d_buffer(rise_delay={logic_lo_a_delay - logic_lo_a_ramp/2} fall_delay={logic_lo_a_delay - logic_lo_a_ramp/2})
.model routed_hi_b d_buffer(rise_delay={logic_hi_b_delay - logic_hi_b_ramp/2} fall_delay={logic_hi_b_delay - logic_hi_b_ramp/2})
.model routed_lo_b d_buffer(rise_delay={logic_lo_b_delay - logic_lo_b_ramp/2} fall_delay={logic_lo_b_delay - logic_lo_b_ramp/2})
.model routed_eoc d_buffer(rise_delay={logic_eoc_delay - logic_eoc_ramp/2} fall_delay={logic_eoc_delay - logic_eoc_ramp/2})
.model routed_dout_a d_buffer(rise_delay={logic_dout_a_delay - logic_dout_a_ramp/2} fall_delay={logic_dout_a_delay - logic_dout_a_ramp/2})
.model routed_dout_b d_buffer(rise_delay={logic_dout_b_delay - logic_dout_b_ramp/2} fall_delay={logic_dout_b_delay - logic_dout_b_ramp/2})
.model to_trk dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_trk_ramp} t_fall={logic_trk_ramp})
.model to_trktop dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_trktop_ramp} t_fall={logic_trktop_ramp})
.model to_hi_a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_hi_a_ramp} t_fall={logic_hi_a_ramp})
.model to_lo_a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_lo_a_ramp} t_fall={logic_lo_a_ramp})
.model to_hi_b dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_hi_b_ramp} t_fall={logic_hi_b_ramp})
.model to_lo_b dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_lo_b_ramp} t_fall={logic_lo_b_ramp})
.model to_eoc dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_eoc_ramp} t_fall={logic_eoc_ramp})
.model to_dout_a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_dout_a_ramp} t_fall={logic_dout_a_ramp})
.model to_dout_b dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={logic_dout_b_ramp} t_fall={logic_dout_b_ramp})

* Sampling networks
XNETA VINAP VINAN TRK TRKT HIA6 HIA5 HIA4 HIA3 HIA2 HIA1 HIA0 LOA6 LOA5 LOA4 LOA3 LOA2 LOA1 LOA0
+ VREFP VCM VREFN TOPAP TOPAN VDD VDDH VSS sar_sampling_network
XNETB VINBP VINBN TRK TRKT HIB6 HIB5 HIB4 HIB3 HIB2 HIB1 HIB0 LOB6 LOB5 LOB4 LOB3 LOB2 LOB1 LOB0
+ VREFP VCM VREFN TOPBP TOPBN VDD VDDH VSS sar_sampling_network

* Estimated wire loads of the references, inputs and clocks
* Each reference line runs past both arrays, twice the single macro's route.
XWVREFP VREFP VSS cparasitic c=300f
XWVREFN VREFN VSS cparasitic c=300f
XWVCM VCM VSS cparasitic c=300f
XWVINAP VINAP VSS cparasitic c=50f
XWVINAN VINAN VSS cparasitic c=50f
XWVINBP VINBP VSS cparasitic c=50f
XWVINBN VINBN VSS cparasitic c=50f
XWCLK CLKB VSS cparasitic c=20f
* The routed dual logic's clock port drives the same eight leaf buffers as the
* single block's, 0.1 pF with its wire
XWCLKLOGIC CLKB VSS cparasitic c=100f
XWCLKC CLKC VSS cparasitic c=40f
.ends arorangesar_dual
