* Whole-converter fixture of the dual benches: supplies, stimulus, macro and record
* The including deck sets fin, fraction_a, fraction_b (of full scale), phase and conversions.
.include $ROOT/spice/sar_sampling_network.spice
.include $ROOT/spice/arorangesar_dual.spice
.include $ROOT/benches/logic_timing_dual.inc

* Stimulus
* Channel B (Q) carries channel A's (I) sine a quarter period ahead.
.param fclk=120e6
.param tclk={1/fclk}
.param vfs={0.45 + 0.45*range_high}
.param amplitude_a={fraction_a*vfs/4}
.param amplitude_b={fraction_b*vfs/4}
.param phase_b={phase + 3.14159265358979/2}
.param vcm_in=0.6
.param tstop={1.70u + (conversions - 16)*12*tclk}
.csparam stim_fin_hz={fin}
.csparam stim_amplitude_v={amplitude_a}
.csparam stim_phase_rad={phase}
.csparam stim_amplitude_b_v={amplitude_b}
.csparam stim_phase_b_rad={phase_b}
.csparam stim_vfs_v={vfs}
.csparam stim_vdd_v={vdd}
.csparam stim_vddh_v={vddh}
.csparam stim_conversions={conversions}

* Supplies and references
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVREF VREF_SRC 0 1.2
RVREF VREF_SRC VREF 200
IIBIAS VDDH IBIAS 10u

* Inputs through 100 ohm per side
VINAP INAP_SRC 0 SIN({vcm_in} {amplitude_a} {fin} 0 0 {phase*180/3.14159265358979})
VINAN INAN_SRC 0 SIN({vcm_in} {-amplitude_a} {fin} 0 0 {phase*180/3.14159265358979})
VINBP INBP_SRC 0 SIN({vcm_in} {amplitude_b} {fin} 0 0 {phase_b*180/3.14159265358979})
VINBN INBN_SRC 0 SIN({vcm_in} {-amplitude_b} {fin} 0 0 {phase_b*180/3.14159265358979})
RINAP INAP_SRC VINAP 100
RINAN INAN_SRC VINAN 100
RINBP INBP_SRC VINBP 100
RINBN INBN_SRC VINBN 100

* Clock and reset with real edges through kit buffers
VCLKSRC CLK_SRC 0 PULSE(0 {vdd} 2n 0.2n 0.2n {0.5*tclk - 0.2n} {tclk})
XCLKDRV CLK CLK_SRC VDD 0 sg13g2_buf_4
VRSTSRC RST_SRC 0 PWL(0 0 5n 0 5.2n {vdd})
XRSTDRV RST_N RST_SRC VDD 0 sg13g2_buf_2

* Range and trim pins
VRANGE RANGE 0 {vdd*range_high}
VTRIM TRIM0 0 0

* Output loads
CDOUTA DOUTA 0 50f
CDOUTB DOUTB 0 50f
CEOC EOC 0 50f

XADC VINAP VINAN VINBP VINBN VREF IBIAS CLK RST_N RANGE TRIM0 TRIM0 TRIM0 TRIM0
+ TRIM0 TRIM0 TRIM0 TRIM0 DOUTA DOUTB EOC VDD 0 VDDH arorangesar_dual

.include $ROOT/benches/converter_options.inc
.ic v(xadc.outap)={vdd} v(xadc.outan)=0 v(xadc.outbp)={vdd} v(xadc.outbn)=0
.tran 20p {tstop} 0 1n

.control
* trtol 1 as in the single macro's fixture (benches/converter_fixture.inc)
set xtrtol=1
save v(clk) v(eoc) v(douta) v(doutb) v(xadc.xneta.trkth) v(xadc.xnetb.trkth) v(xadc.clkc) v(xadc.vrefp) v(xadc.vrefn) v(xadc.vcm) vvdd#branch vvddh#branch
run
linearize v(clk) v(eoc) v(douta) v(doutb) v(xadc.xneta.trkth) v(xadc.xnetb.trkth) v(xadc.clkc) v(xadc.vrefp) v(xadc.vrefn) v(xadc.vcm) vvdd#branch vvddh#branch
set wr_singlescale
set wr_vecnames
wrdata dual_waves.txt v(clk) v(eoc) v(douta) v(doutb) v(xadc.xneta.trkth) v(xadc.xnetb.trkth) v(xadc.clkc) v(xadc.vrefp) v(xadc.vrefn) v(xadc.vcm) vvdd#branch vvddh#branch
print stim_fin_hz stim_amplitude_v stim_phase_rad stim_amplitude_b_v stim_phase_b_rad stim_vfs_v stim_vdd_v stim_vddh_v stim_conversions
.endc
