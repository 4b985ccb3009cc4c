arorangesar reference start-up, supply, reference and bias ramps to settled VREFP, VREFN and VCM

.param ramp=1u
.param tstop=30u
.csparam half_lsb={0.45*(1 + range_high)/512}
.csparam tstop={tstop}

* supplies, reference and bias ramp together from zero
VVDD VDD 0 PWL(0 0 {ramp} {vdd})
VVDDH VDDH 0 PWL(0 0 {ramp} {vddh})
VVREF VREF_SRC 0 PWL(0 0 {ramp} 1.2)
RVREF VREF_SRC VREF 200
IIBIAS 0 IBIAS PWL(0 0 {ramp} 10u)

* range and trim pins follow VDD
VRANGE RANGE 0 PWL(0 0 {ramp} {vdd*range_high})
VTRIM TRIM0 0 0

XBIAS IBIAS IBN0 IBN1 IBN2 IBN3 VDDH 0 ref_bias
XLADDER VREF RANGE TRIM0 TRIM0 TRIM0 TRIM0 TRIM0 TRIM0 TRIM0 TRIM0
+ VSETP VSETN VSETCM VDD 0 ref_ladder
XREFP VSETP VREFP IBN0 VDDH 0 ref_follower
XREFN VSETN VREFN IBN1 VDDH 0 ref_follower
XREFCM VSETCM VCM IBN2 VDDH 0 ref_follower

* delay chain on IBN3
XDELAY 0 CLKC IBN3 0 VDD 0 sar_delay
XWCLKC CLKC 0 cparasitic c=20f ; wire estimate

* reference line wires
XWVREFP VREFP 0 cparasitic c=150f ; wire estimate
XWVREFN VREFN 0 cparasitic c=150f ; wire estimate
XWVCM VCM 0 cparasitic c=150f ; wire estimate

* The DAC is held in its heaviest state on the lines: every P capacitor on VREFP,
* every N capacitor on VREFN, the terminating units on VCM and the top plates held
* at VCM, with the input switches open.
VVIN VIN_SRC 0 0.6
RINP VIN_SRC VINP 100
RINN VIN_SRC VINN 100
XWVINP VINP 0 cparasitic c=50f ; wire estimate
XWVINN VINN 0 cparasitic c=50f ; wire estimate
XSW6 BP6 BN6 VINP VINN 0 VDDH 0 VREFP VCM VREFN VDDH 0 sar_dacsw params: units=64
XSW5 BP5 BN5 VINP VINN 0 VDDH 0 VREFP VCM VREFN VDDH 0 sar_dacsw params: units=32
XSW4 BP4 BN4 VINP VINN 0 VDDH 0 VREFP VCM VREFN VDDH 0 sar_dacsw params: units=16
XSW3 BP3 BN3 VINP VINN 0 VDDH 0 VREFP VCM VREFN VDDH 0 sar_dacsw params: units=8
XSW2 BP2 BN2 VINP VINN 0 VDDH 0 VREFP VCM VREFN VDDH 0 sar_dacsw params: units=4
XSW1 BP1 BN1 VINP VINN 0 VDDH 0 VREFP VCM VREFN VDDH 0 sar_dacsw params: units=2
XSW0 BP0 BN0 VINP VINN 0 VDDH 0 VREFP VCM VREFN VDDH 0 sar_dacsw params: units=1
XSWD BPD BND VINP VINN 0 0 0 VREFP VCM VREFN VDDH 0 sar_dacsw params: units=1
XDAC TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND 0 sar_capdac
XSAMPP TOPP VCM VDDH 0 VDDH 0 sar_sampler
XSAMPN TOPN VCM VDDH 0 VDDH 0 sar_sampler

* Routes from the array's edge to the switches, estimates; the extracted array holds the rest
XWTOPP TOPP 0 cparasitic c=6f
XWTOPN TOPN 0 cparasitic c=6f
XWBP6 BP6 0 cparasitic c=4f
XWBP5 BP5 0 cparasitic c=4f
XWBP4 BP4 0 cparasitic c=4f
XWBP3 BP3 0 cparasitic c=4f
XWBP2 BP2 0 cparasitic c=4f
XWBP1 BP1 0 cparasitic c=4f
XWBP0 BP0 0 cparasitic c=4f
XWBPD BPD 0 cparasitic c=4f
XWBN6 BN6 0 cparasitic c=4f
XWBN5 BN5 0 cparasitic c=4f
XWBN4 BN4 0 cparasitic c=4f
XWBN3 BN3 0 cparasitic c=4f
XWBN2 BN2 0 cparasitic c=4f
XWBN1 BN1 0 cparasitic c=4f
XWBN0 BN0 0 cparasitic c=4f
XWBND BND 0 cparasitic c=4f

.control
save v(vrefp) v(vrefn) v(vcm) v(topp) v(topn) v(vdd) v(vsetp) v(vsetn) v(xladder.hp15)
tran 20n $&tstop 0 100n

* settled values are those at the end of the run
meas tran final_vrefp find v(vrefp) at=$&tstop
meas tran final_vrefn find v(vrefn) at=$&tstop
meas tran final_vcm find v(vcm) at=$&tstop

* last time each line leaves its half-LSB band
let error_p = abs(v(vrefp) - final_vrefp)
let error_n = abs(v(vrefn) - final_vrefn)
let error_cm = abs(v(vcm) - final_vcm)
meas tran settle_vrefp when error_p=half_lsb cross=last
meas tran settle_vrefn when error_n=half_lsb cross=last
meas tran settle_vcm when error_cm=half_lsb cross=last
let settle_pn = (settle_vrefp + settle_vrefn + abs(settle_vrefp - settle_vrefn))/2
let settle = 1e6*(settle_pn + settle_vcm + abs(settle_pn - settle_vcm))/2
echo "settle_us = $&settle"

* Highest node any thin-oxide device touches: VDD, or the top trim tap and the mux outputs of the ladder
let lv_peak = vecmax(v(vdd))
let top_tap = vecmax(v(xladder.hp15))
let top_setp = vecmax(v(vsetp))
let top_setn = vecmax(v(vsetn))
if top_tap > lv_peak
  let lv_peak = top_tap
end
if top_setp > lv_peak
  let lv_peak = top_setp
end
if top_setn > lv_peak
  let lv_peak = top_setn
end
echo "lv_peak_v = $&lv_peak"

* reference lines and top plates, which reach the comparator's thin-oxide inputs
let line_peak = vecmax(v(vrefp))
let top_refn = vecmax(v(vrefn))
let top_cm = vecmax(v(vcm))
let top_plates = vecmax(v(topp) + v(topn) + abs(v(topp) - v(topn)))/2
if top_refn > line_peak
  let line_peak = top_refn
end
if top_cm > line_peak
  let line_peak = top_cm
end
if top_plates > line_peak
  let line_peak = top_plates
end
echo "line_peak_v = $&line_peak"
.endc
.end
