arorangesar reference loops, loop gain and output resistance of the three followers

* supplies, reference and bias from off chip
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVREF VREF_SRC 0 1.2
RVREF VREF_SRC VREF 200
IIBIAS VDDH IBIAS 10u

* range and trim pins
VRANGE RANGE 0 {vdd*range_high}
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

* Voltage injection across the feedback resistor, T = -v(ro)/v(fb), assumes the amplifier input impedance far above the replica output impedance.
VLOOPP XREFP.FB XREFP.RO dc 0 ac 0
VLOOPN XREFN.FB XREFN.RO dc 0 ac 0
VLOOPCM XREFCM.FB XREFCM.RO dc 0 ac 0

* output resistance probes
IOUTP 0 VREFP dc 0 ac 0
IOUTN 0 VREFN dc 0 ac 0
IOUTCM 0 VCM dc 0 ac 0

* Each ac analysis finds its own operating point. Going straight to gmin stepping
* reaches the same point (every figure equal at ss_cold) in a fifth of the time,
* where the plain Newton start fails after its full iteration limit.
.option noopiter

.control
* VREFP loop
alter @vloopp[acmag]=1
ac dec 20 1 1g
let loopgain = -v(xrefp.ro)/v(xrefp.fb)
let gaindb = db(loopgain)
let phase = 180/pi*cph(loopgain)
let follower = db(v(xrefp.ro)/v(xrefp.g))
meas ac crossover_vrefp_hz when gaindb=0
meas ac phase_vrefp_deg find phase at=crossover_vrefp_hz
meas ac loopgain_vrefp_db find gaindb at=1
meas ac replica_gain_vrefp_db find follower at=1
let margin = 180 + phase_vrefp_deg
let amplifier = loopgain_vrefp_db - replica_gain_vrefp_db
echo "phase_margin_deg = $&margin"
echo "erramp_gain_db = $&amplifier"
alter @vloopp[acmag]=0

* VREFN loop
alter @vloopn[acmag]=1
ac dec 20 1 1g
let loopgain = -v(xrefn.ro)/v(xrefn.fb)
let gaindb = db(loopgain)
let phase = 180/pi*cph(loopgain)
let follower = db(v(xrefn.ro)/v(xrefn.g))
meas ac crossover_vrefn_hz when gaindb=0
meas ac phase_vrefn_deg find phase at=crossover_vrefn_hz
meas ac loopgain_vrefn_db find gaindb at=1
meas ac replica_gain_vrefn_db find follower at=1
let margin = 180 + phase_vrefn_deg
let amplifier = loopgain_vrefn_db - replica_gain_vrefn_db
echo "phase_margin_deg = $&margin"
echo "erramp_gain_db = $&amplifier"
alter @vloopn[acmag]=0

* VCM loop
alter @vloopcm[acmag]=1
ac dec 20 1 1g
let loopgain = -v(xrefcm.ro)/v(xrefcm.fb)
let gaindb = db(loopgain)
let phase = 180/pi*cph(loopgain)
let follower = db(v(xrefcm.ro)/v(xrefcm.g))
meas ac crossover_vcm_hz when gaindb=0
meas ac phase_vcm_deg find phase at=crossover_vcm_hz
meas ac loopgain_vcm_db find gaindb at=1
meas ac replica_gain_vcm_db find follower at=1
let margin = 180 + phase_vcm_deg
let amplifier = loopgain_vcm_db - replica_gain_vcm_db
echo "phase_margin_deg = $&margin"
echo "erramp_gain_db = $&amplifier"
alter @vloopcm[acmag]=0

* Output resistance well below the loop's crossover, where the line capacitance is no load.
* The main follower sits outside the loop, so this is its own 1/(gm + gmb).
alter @ioutp[acmag]=1
alter @ioutn[acmag]=1
alter @ioutcm[acmag]=1
ac lin 1 1k 1k
let rout_p = mag(v(vrefp))
let rout_n = mag(v(vrefn))
let rout_cm = mag(v(vcm))
echo "rout_vrefp_ohm = $&rout_p"
echo "rout_vrefn_ohm = $&rout_n"
echo "rout_vcm_ohm = $&rout_cm"
.endc
.end
