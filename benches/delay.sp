arorangesar comparator clock delay and decision time at 120 MHz

.param tclk = 8.3333n
.param duty = 0.45
.param vdiff = 0.88m
.csparam tclk_s = {tclk}
.csparam half_vdd = {vdd/2}
.csparam vdd_v = {vdd}

* supplies
* VDDA feeds the delay chain and the comparator alone, so that their power can be read
VVDDA VDDA 0 {vdd}
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}

* clock, 200 ps edges into the kit buffer that drives CLK in the macro
* The clock is high for 45 % of its period, the shortest that the macro takes,
* because CLKC rises later after CLK rises than it falls after CLK falls, and its
* high time, the comparator's evaluation window, is shortest there.
VCLK CLKA 0 pulse(0 {vdd} 1n 200p 200p {duty*tclk - 200p} {tclk})
XCLKBUF CLK CLKA VDD 0 sg13g2_buf_4
XWCLK CLK 0 cparasitic c=20f
* the SAR logic's clock port, as in spice/arorangesar.spice
XWCLKLOGIC CLK 0 cparasitic c=100f

* 10 uA bias from a bench source on VDDH, in place of the ref_bias mirror
IBIAS VDDH IBN 10u

XDELAY CLK CLKC IBN 0 VDDA 0 sar_delay
XWCLKC CLKC 0 cparasitic c=20f

* DAC top plates
* Each input is a floating top plate on 0.8 pF of MIM, as in the DAC. The bottom
* plates step at every CLK edge so that the held difference alternates in sign
* and the latch flips on every decision. The steps are 6 % larger than the target
* because the wire and the comparator's input share the charge. The 10 Mohm
* resistors only set the dc level of the plates (time constant 8 us).
VHOLDP HOLDP 0 {0.6 - vdiff/2}
VHOLDN HOLDN 0 {0.6 + vdiff/2}
RHOLDP HOLDP TOPP 10meg
RHOLDN HOLDN TOPN 10meg
VBOTP BOTP 0 pulse(0.6 {0.6 + 1.06*vdiff} {1n + tclk - 50p} 100p 100p {tclk - 100p} {2*tclk})
VBOTN BOTN 0 pulse(0.6 {0.6 - 1.06*vdiff} {1n + tclk - 50p} 100p 100p {tclk - 100p} {2*tclk})
XDACP TOPP BOTP cap_cmim w=23u l=23u
XDACN TOPN BOTN cap_cmim w=23u l=23u
XWTOPP TOPP 0 cparasitic c=30f
XWTOPN TOPN 0 cparasitic c=30f

* comparator as wired in the macro, each output into one buf_1
XCMP TOPP TOPN CLKC OUTP OUTN VDDA 0 sar_comparator
XBUFP CMPP OUTP VDD 0 sg13g2_buf_1
XBUFN CMPN OUTN VDD 0 sg13g2_buf_1

.save CLK CLKC OUTP OUTN TOPP TOPN i(VVDDA)

* Odd cycles hold a positive difference and raise OUTP, even cycles raise OUTN.
* Each output is searched within its own clock period, so a wrong decision fails the measure.
.control
tran 5p 42.7n
meas tran td_s trig v(CLK) val=$&half_vdd rise=3 targ v(CLKC) val=$&half_vdd rise=3
meas tran td_fall_s trig v(CLK) val=$&half_vdd fall=3 targ v(CLKC) val=$&half_vdd fall=3
let decision = vector(4)
let window = vector(4)
let k = 1
while k <= 4
  let start = 1e-9 + k*tclk_s
  let stop = start + tclk_s
  meas tran fire when v(CLKC)=$&half_vdd rise=1 from=$&start to=$&stop
  meas tran release when v(CLKC)=$&half_vdd fall=1 from=$&fire to=$&stop
  if k % 2 = 1
    meas tran out when v(OUTP)=$&half_vdd rise=1 from=$&start to=$&stop
  else
    meas tran out when v(OUTN)=$&half_vdd rise=1 from=$&start to=$&stop
  end
  let decision[k-1] = out - fire
  let window[k-1] = release - out
  let k = k + 1
end
let sample1 = 1e-9 + 1.3*tclk_s
let sample2 = 1e-9 + 2.3*tclk_s
let held = v(TOPP) - v(TOPN)
meas tran held1 find held at=$&sample1
meas tran held2 find held at=$&sample2
let from = 1e-9 + tclk_s
let to = 1e-9 + 4*tclk_s
meas tran ivdda avg i(VVDDA) from=$&from to=$&to

let td_ns = td_s*1e9
let td_fall_ns = td_fall_s*1e9
let decision_ns = vecmax(decision)*1e9
let clkc_high_ns = (release - fire)*1e9
let window_margin_ns = vecmin(window)*1e9
let input_uv = 0.5*(held1 - held2)*1e6
let comparator_vdd_uw = -ivdda*vdd_v*1e6
print td_ns td_fall_ns clkc_high_ns decision_ns window_margin_ns input_uv comparator_vdd_uw
.endc

.end
