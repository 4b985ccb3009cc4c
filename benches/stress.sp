arorangesar gate stress and junction bias of the macro's devices, two conversions, MSB decided each way

* The input steps at 70 ns while the input switches are open, and the run ends at
* 230 ns, once the second conversion has closed them again. The listing written
* below gives the post script each device's terminals.
.include $ROOT/spice/sar_sampling_network.spice
.include $ROOT/spice/arorangesar.spice
.include $ROOT/benches/logic_timing.inc
.include $ROOT/benches/stress_saves.inc

.param fclk=120e6
.param tclk={1/fclk}
.param vfs={0.45 + 0.45*range_high}
.param vdiff={0.45*vfs}

* Supplies and references
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVREF VREF_SRC 0 1.2
RVREF VREF_SRC VREF 200
IIBIAS VDDH IBIAS 10u

* Input through 100 ohm per side, about code 243, then about code 13
VINP INP_SRC 0 PWL(0 {0.6 + vdiff/2} 70n {0.6 + vdiff/2} 72n {0.6 - vdiff/2})
VINN INN_SRC 0 PWL(0 {0.6 - vdiff/2} 70n {0.6 - vdiff/2} 72n {0.6 + vdiff/2})
RINP INP_SRC VINP 100
RINN INN_SRC VINN 100

* Clock and reset with real edges through kit buffers
VCLKSRC CLK_SRC 0 PULSE(0 {vdd} 2n 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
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
.tran 20p 230n 0 1n

.control
set xtrtol=1
listing expand > stress_listing.txt
run
set filetype=binary
write stress.raw
.endc

.end
