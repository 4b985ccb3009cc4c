arorangesar reference settling after the MSB step, aperture delay and t_d, one conversion

* The whole macro converts one sample of a dc input near the top of the range, so
* the MSB decision puts the MSB pair on VREFP and VREFN and the next decision sees
* the references still settling from that step. Supplies, clock and reset are those
* of the adc bench.
.include $ROOT/spice/sar_sampling_network.spice
.include $ROOT/spice/arorangesar.spice
.include $ROOT/benches/logic_timing.inc

.param fclk=120e6
.param tclk={1/fclk}
.param vfs={0.45 + 0.45*range_high}
.param vdiff={0.42*vfs}
.csparam tclk_s={tclk}
.csparam half_vdd={vdd/2}
.csparam half_vddh={vddh/2}

* Supplies and references
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVREF VREF_SRC 0 1.2
RVREF VREF_SRC VREF 200
IIBIAS VDDH IBIAS 10u

* Input through 100 ohm per side, about code 235
VINP INP_SRC 0 {0.6 + vdiff/2}
VINN INN_SRC 0 {0.6 - vdiff/2}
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
.tran 20p 60n 0 1n

.control
set xtrtol=1
save v(clk) v(clk_src) v(xadc.xnet.trkth) v(xadc.clkc) v(xadc.vrefp) v(xadc.vrefn) v(xadc.vcm)
run

* the first conversion after reset samples at the sixth clock edge
meas tran clock_first when v(clk)=$&half_vdd rise=1
meas tran sample when v(xadc.xnet.trkth)=$&half_vddh fall=1
let edge = clock_first + 5*tclk_s
* CLKC stays low while the array tracks, so its edges count from the sampling edge
meas tran fired_msb when v(xadc.clkc)=$&half_vdd rise=1 from=$&edge
meas tran fired_step when v(xadc.clkc)=$&half_vdd rise=2 from=$&edge
let aperture_ns = (sample - edge)*1e9
let td_ns = (fired_msb - edge)*1e9
let clock_start_ns = clock_first*1e9
let vref = v(xadc.vrefp) - v(xadc.vrefn)
meas tran vrefp_v find v(xadc.vrefp) at=$&sample
meas tran vrefn_v find v(xadc.vrefn) at=$&sample
* VCM moves by about 10 mV at every clock and dips as the bottom plates leave the
* input, so the model takes its mean over the clock before the sampling edge.
let before = edge - tclk_s
meas tran vcm_v avg v(xadc.vcm) from=$&before to=$&edge
meas tran vref_settled find vref at=$&sample
meas tran vref_step find vref at=$&fired_step
let residue_msb_mv = (vref_step - vref_settled)*1e3
let vfs_v = 2*vref_settled
print clock_start_ns aperture_ns td_ns vrefp_v vrefn_v vcm_v residue_msb_mv vfs_v
.endc

.end
