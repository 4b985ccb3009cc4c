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
* The bridges and the cosim output carry 0.1 ns each, set here because
* XSPICE defaults to 1 ns. The kit buffers behind them give the corner's
* own drive and delay.
ATOLOGIC [CLKB RST_N CMP] [CLK_D RST_N_D CMP_D] to_logic
AFROMLOGIC [CLK_D RST_N_D CMP_D] [TRK_D TRKT_D HI6_D HI5_D HI4_D HI3_D HI2_D HI1_D HI0_D
+ LO6_D LO5_D LO4_D LO3_D LO2_D LO1_D LO0_D EOC_D DOUT_D] null sar_logic
ATOANALOG [TRK_D TRKT_D HI6_D HI5_D HI4_D HI3_D HI2_D HI1_D HI0_D
+ LO6_D LO5_D LO4_D LO3_D LO2_D LO1_D LO0_D EOC_D DOUT_D]
+ [TRK_A TRKT_A HI6_A HI5_A HI4_A HI3_A HI2_A HI1_A HI0_A
+ LO6_A LO5_A LO4_A LO3_A LO2_A LO1_A LO0_A EOC_A DOUT_A] to_analog
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_logic.so" delay=0.1n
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

* Level shifters to VDDH
XLSTRK TRK TRKH TRKHB VDD VDDH VSS sar_lvlshift
XLSTRKT TRKT TRKTH TRKTHB VDD VDDH VSS sar_lvlshift
XLSHI6 HI6 HI6H HI6HB VDD VDDH VSS sar_lvlshift
XLSHI5 HI5 HI5H HI5HB VDD VDDH VSS sar_lvlshift
XLSHI4 HI4 HI4H HI4HB VDD VDDH VSS sar_lvlshift
XLSHI3 HI3 HI3H HI3HB VDD VDDH VSS sar_lvlshift
XLSHI2 HI2 HI2H HI2HB VDD VDDH VSS sar_lvlshift
XLSHI1 HI1 HI1H HI1HB VDD VDDH VSS sar_lvlshift
XLSHI0 HI0 HI0H HI0HB VDD VDDH VSS sar_lvlshift
XLSLO6 LO6 LO6H LO6HB VDD VDDH VSS sar_lvlshift
XLSLO5 LO5 LO5H LO5HB VDD VDDH VSS sar_lvlshift
XLSLO4 LO4 LO4H LO4HB VDD VDDH VSS sar_lvlshift
XLSLO3 LO3 LO3H LO3HB VDD VDDH VSS sar_lvlshift
XLSLO2 LO2 LO2H LO2HB VDD VDDH VSS sar_lvlshift
XLSLO1 LO1 LO1H LO1HB VDD VDDH VSS sar_lvlshift
XLSLO0 LO0 LO0H LO0HB VDD VDDH VSS sar_lvlshift

* Top-plate switches
XSAMPP TOPP VCM TRKTH TRKTHB VDDH VSS sar_sampler
XSAMPN TOPN VCM TRKTH TRKTHB VDDH VSS sar_sampler

* Bottom-plate switches, P side
XSWP6 BP6 VINP TRKH HI6H LO6H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=64
XSWP5 BP5 VINP TRKH HI5H LO5H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=32
XSWP4 BP4 VINP TRKH HI4H LO4H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=16
XSWP3 BP3 VINP TRKH HI3H LO3H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=8
XSWP2 BP2 VINP TRKH HI2H LO2H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=4
XSWP1 BP1 VINP TRKH HI1H LO1H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=2
XSWP0 BP0 VINP TRKH HI0H LO0H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=1
XSWPD BPD VINP TRKH VSS VSS VREFP VCM VREFN VDDH VSS sar_dacsw params: units=1

* Bottom-plate switches, N side (HI and LO swapped)
XSWN6 BN6 VINN TRKH LO6H HI6H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=64
XSWN5 BN5 VINN TRKH LO5H HI5H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=32
XSWN4 BN4 VINN TRKH LO4H HI4H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=16
XSWN3 BN3 VINN TRKH LO3H HI3H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=8
XSWN2 BN2 VINN TRKH LO2H HI2H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=4
XSWN1 BN1 VINN TRKH LO1H HI1H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=2
XSWN0 BN0 VINN TRKH LO0H HI0H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=1
XSWND BND VINN TRKH VSS VSS VREFP VCM VREFN VDDH VSS sar_dacsw params: units=1

* Capacitor arrays
XDAC TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VSS sar_capdac

* Estimated wire loads, until the layout is extracted
XWTOPP TOPP VSS cparasitic c=30f
XWTOPN TOPN VSS cparasitic c=30f
XWBP6 BP6 VSS cparasitic c=21.2f
XWBP5 BP5 VSS cparasitic c=11.6f
XWBP4 BP4 VSS cparasitic c=6.8f
XWBP3 BP3 VSS cparasitic c=4.4f
XWBP2 BP2 VSS cparasitic c=3.2f
XWBP1 BP1 VSS cparasitic c=2.6f
XWBP0 BP0 VSS cparasitic c=2.3f
XWBPD BPD VSS cparasitic c=2.3f
XWBN6 BN6 VSS cparasitic c=21.2f
XWBN5 BN5 VSS cparasitic c=11.6f
XWBN4 BN4 VSS cparasitic c=6.8f
XWBN3 BN3 VSS cparasitic c=4.4f
XWBN2 BN2 VSS cparasitic c=3.2f
XWBN1 BN1 VSS cparasitic c=2.6f
XWBN0 BN0 VSS cparasitic c=2.3f
XWBND BND VSS cparasitic c=2.3f
XWVREFP VREFP VSS cparasitic c=150f
XWVREFN VREFN VSS cparasitic c=150f
XWVCM VCM VSS cparasitic c=150f
XWVINP VINP VSS cparasitic c=50f
XWVINN VINN VSS cparasitic c=50f
XWCLK CLKB VSS cparasitic c=20f
XWCLKC CLKC VSS cparasitic c=20f
XWTRK TRKH VSS cparasitic c=10f
XWTRKT TRKTH VSS cparasitic c=10f
XWHI6 HI6H VSS cparasitic c=10f
XWHI5 HI5H VSS cparasitic c=10f
XWHI4 HI4H VSS cparasitic c=10f
XWHI3 HI3H VSS cparasitic c=10f
XWHI2 HI2H VSS cparasitic c=10f
XWHI1 HI1H VSS cparasitic c=10f
XWHI0 HI0H VSS cparasitic c=10f
XWLO6 LO6H VSS cparasitic c=10f
XWLO5 LO5H VSS cparasitic c=10f
XWLO4 LO4H VSS cparasitic c=10f
XWLO3 LO3H VSS cparasitic c=10f
XWLO2 LO2H VSS cparasitic c=10f
XWLO1 LO1H VSS cparasitic c=10f
XWLO0 LO0H VSS cparasitic c=10f
.ends arorangesar
