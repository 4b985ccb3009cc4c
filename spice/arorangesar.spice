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
XDELAY CLKB CLKC IBN3 VDD VSS sar_delay

* Comparator and its output buffers
XCMP TOPN TOPP CLKC OUTP OUTN VDD VSS sar_comparator
XCMPBUFP CMP OUTP VDD VSS sg13g2_buf_1
XCMPBUFN CMPN OUTN VDD VSS sg13g2_buf_1

* SAR logic in d_cosim
* Each output to the level shifters carries the routed clock-to-output delay of
* its group from the flow (benches/logic_timing.inc), less the 50 ps to the middle
* of the output bridge's ramp. The input bridge and the cosim output carry 1 ps,
* set here because XSPICE defaults to 1 ns. The kit buffers behind the bridges
* give the drive, and their own delay adds to the routed one.
* Hazard: this deck stopped one crossing run (fast_hot_low_supply, high range)
* with "timestep too small" 0.4 ns after a comparator decision, and with 0.1 ns
* in the input bridge and the cosim it stopped the tt run of the low range the
* same way. The cause is not found yet (signoff/pending, logic_bridge_timestep).
ATOLOGIC [CLKB RST_N CMP] [CLK_D RST_N_D CMP_D] to_logic
AFROMLOGIC [CLK_D RST_N_D CMP_D] [TRK_Q TRKT_Q HI6_Q HI5_Q HI4_Q HI3_Q HI2_Q HI1_Q HI0_Q
+ LO6_Q LO5_Q LO4_Q LO3_Q LO2_Q LO1_Q LO0_Q EOC_D DOUT_D] null sar_logic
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
ATOANALOG [TRK_D TRKT_D HI6_D HI5_D HI4_D HI3_D HI2_D HI1_D HI0_D
+ LO6_D LO5_D LO4_D LO3_D LO2_D LO1_D LO0_D EOC_D DOUT_D]
+ [TRK_A TRKT_A HI6_A HI5_A HI4_A HI3_A HI2_A HI1_A HI0_A
+ LO6_A LO5_A LO4_A LO3_A LO2_A LO1_A LO0_A EOC_A DOUT_A] to_analog
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_logic.so" delay=1p
.model routed_trk d_buffer(rise_delay={logic_trk_delay - 50p} fall_delay={logic_trk_delay - 50p})
.model routed_trktop d_buffer(rise_delay={logic_trktop_delay - 50p} fall_delay={logic_trktop_delay - 50p})
.model routed_hi d_buffer(rise_delay={logic_hi_delay - 50p} fall_delay={logic_hi_delay - 50p})
.model routed_lo d_buffer(rise_delay={logic_lo_delay - 50p} fall_delay={logic_lo_delay - 50p})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.1n t_fall=0.1n)

* Logic output buffers
XBUFTRK TRK TRK_A VDD VSS sg13g2_buf_2
XBUFTRKT TRKT TRKT_A VDD VSS sg13g2_buf_2
XBUFHI6 HI6 HI6_A VDD VSS sg13g2_buf_2
XBUFHI5 HI5 HI5_A VDD VSS sg13g2_buf_2
XBUFHI4 HI4 HI4_A VDD VSS sg13g2_buf_2
XBUFHI3 HI3 HI3_A VDD VSS sg13g2_buf_2
XBUFHI2 HI2 HI2_A VDD VSS sg13g2_buf_2
XBUFHI1 HI1 HI1_A VDD VSS sg13g2_buf_2
XBUFHI0 HI0 HI0_A VDD VSS sg13g2_buf_2
XBUFLO6 LO6 LO6_A VDD VSS sg13g2_buf_2
XBUFLO5 LO5 LO5_A VDD VSS sg13g2_buf_2
XBUFLO4 LO4 LO4_A VDD VSS sg13g2_buf_2
XBUFLO3 LO3 LO3_A VDD VSS sg13g2_buf_2
XBUFLO2 LO2 LO2_A VDD VSS sg13g2_buf_2
XBUFLO1 LO1 LO1_A VDD VSS sg13g2_buf_2
XBUFLO0 LO0 LO0_A VDD VSS sg13g2_buf_2
XBUFEOC EOC EOC_A VDD VSS sg13g2_buf_4
XBUFDOUT DOUT DOUT_A VDD VSS sg13g2_buf_4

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
