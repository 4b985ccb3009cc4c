* Whole-converter fixture of the adc benches: supplies, stimulus, macro and record
* The including deck sets fin, fraction (of full scale), phase and conversions.
.include $ROOT/spice/sar_sampling_network.spice
.include $ROOT/spice/arorangesar.spice
.include $ROOT/benches/logic_timing.inc

* Stimulus
.param fclk=120e6
.param tclk={1/fclk}
* A deck that sets its own clock_duty does so after including this file, because
* ngspice keeps the last definition of a parameter.
.param clock_duty=0.5
.param vfs={0.45 + 0.45*range_high}
.param amplitude={fraction*vfs/4}
.param vcm_in=0.6
* The record starts with the first conversion after reset (sampled at 45 ns), the
* seventeenth sample closes it (1645 ns), and the last word ends at 1682 ns.
.param tstop={1.70u + (conversions - 16)*12*tclk}
.csparam stim_fin_hz={fin}
.csparam stim_amplitude_v={amplitude}
.csparam stim_phase_rad={phase}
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

* Input through 100 ohm per side
VINP INP_SRC 0 SIN({vcm_in} {amplitude} {fin} 0 0 {phase*180/3.14159265358979})
VINN INN_SRC 0 SIN({vcm_in} {-amplitude} {fin} 0 0 {phase*180/3.14159265358979})
RINP INP_SRC VINP 100
RINN INN_SRC VINN 100

* Clock and reset with real edges through kit buffers
VCLKSRC CLK_SRC 0 PULSE(0 {vdd} 2n 0.2n 0.2n {clock_duty*tclk - 0.2n} {tclk})
XCLKDRV CLK CLK_SRC VDD 0 sg13g2_buf_4
VRSTSRC RST_SRC 0 PWL(0 0 5n 0 5.2n {vdd})
XRSTDRV RST_N RST_SRC VDD 0 sg13g2_buf_2

* Range and trim pins
VRANGE RANGE 0 {vdd*range_high}
VTRIM TRIM0 0 0

* Output loads
CDOUT DOUT 0 50f
CEOC EOC 0 50f

XADC VINP VINN VREF IBIAS CLK RST_N RANGE TRIM0 TRIM0 TRIM0 TRIM0
+ TRIM0 TRIM0 TRIM0 TRIM0 DOUT EOC VDD 0 VDDH arorangesar

.include $ROOT/benches/converter_options.inc
.ic v(xadc.outp)={vdd} v(xadc.outn)=0
.tran 20p {tstop} 0 1n

.control
* ngspice tightens trtol from 7 to 1 for the whole circuit when it holds an
* XSPICE device (here the SAR logic), and the deck keeps that 1. With 2 (a fifth
* less CPU) the records with the logic's routed output ramps stopped with
* "timestep too small" in 6 of 12 runs, with 3 two and with 7 worse (doc/failures.md).
set xtrtol=1
save v(clk) v(eoc) v(dout) v(xadc.xnet.trkth) v(xadc.clkc) v(xadc.vrefp) v(xadc.vrefn) v(xadc.vcm) vvdd#branch vvddh#branch
run
linearize v(clk) v(eoc) v(dout) v(xadc.xnet.trkth) v(xadc.clkc) v(xadc.vrefp) v(xadc.vrefn) v(xadc.vcm) vvdd#branch vvddh#branch
set wr_singlescale
set wr_vecnames
wrdata adc_waves.txt v(clk) v(eoc) v(dout) v(xadc.xnet.trkth) v(xadc.clkc) v(xadc.vrefp) v(xadc.vrefn) v(xadc.vcm) vvdd#branch vvddh#branch
print stim_fin_hz stim_amplitude_v stim_phase_rad stim_vfs_v stim_vdd_v stim_vddh_v stim_conversions
.endc
