arorangesar comparator input offset, one mismatch sample, by bisection of the held input

* trtol = 1 makes the step control follow the regeneration closely, in place of a
* small fixed step. Against 1 to 2 ps fixed steps (scratch runs of this deck, seeds
* 1 to 4 at every corner) the offset agreed within one bracket width at a seventh of
* the CPU time.
.option trtol=1

.param vcm = 0.6
.csparam vcm_v = {vcm}
.csparam half_vdd = {vdd/2}

* supplies
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}

* clock
* A single CLK edge at 0.5 ns, after the reset phase of the operating point. It
* reaches the comparator through the kit buffer and sar_delay, as in the macro.
VCLK CLKA 0 pwl(0 0 0.5n 0 0.7n {vdd})
XCLKBUF CLK CLKA VDD 0 sg13g2_buf_4
XWCLK CLK 0 cparasitic c=20f
* 10 uA bias from a bench source on VDDH, in place of the ref_bias mirror
IBIAS VDDH IBN 10u
XDELAY CLK CLKC IBN 0 VDD 0 sar_delay
XWCLKC CLKC 0 cparasitic c=20f

* DAC top plates
* Each input is a floating top plate on 0.8 pF of MIM with its bottom plate at
* VCM. The 10 Mohm resistors set the held difference at the operating point and
* barely load the plates over one decision (time constant 8 us).
VHOLDP HOLDP 0 {vcm}
VHOLDN HOLDN 0 {vcm}
RHOLDP HOLDP TOPP 10meg
RHOLDN HOLDN TOPN 10meg
VBOT BOT 0 {vcm}
XDACP TOPP BOT cap_cmim w=23u l=23u
XDACN TOPN BOT cap_cmim w=23u l=23u
XWTOPP TOPP 0 cparasitic c=30f
XWTOPN TOPN 0 cparasitic c=30f

* comparator as wired in the macro, each output into one buf_1
XCMP TOPP TOPN CLKC OUTP OUTN VDD 0 sar_comparator
XBUFP CMPP OUTP VDD 0 sg13g2_buf_1
XBUFN CMPN OUTN VDD 0 sg13g2_buf_1

.save CLKC OUTP OUTN TOPP TOPN xcmp.sp xcmp.sn

* The offset is the held difference v(TOPP) - v(TOPN) at which the decision
* turns from OUTN to OUTP. Every step is a new transient from its own operating
* point, so the StrongARM starts reset and its decision is read from SP and SN,
* which only this decision can pull low. The SR latch must then agree.
* Shell variables carry the bracket, because each tran opens a new plot.
.control
set low = -32e-3
set high = 32e-3
set low_moved = 0
set high_moved = 0
set unresolved = 0

repeat 11
  let input = ($low + $high)/2
  let plus = vcm_v + input/2
  let minus = vcm_v - input/2
  alter VHOLDP dc = $&plus
  alter VHOLDN dc = $&minus
  set input = $&input
  tran 100p 7.5n
  meas tran fire when v(CLKC)=$&half_vdd rise=1
  let settled = fire + 2.5n
  meas tran outp find v(OUTP) at=$&settled
  meas tran outn find v(OUTN) at=$&settled
  meas tran sp find v(xcmp.sp) at=$&settled
  meas tran sn find v(xcmp.sn) at=$&settled
  let upper = (sp lt half_vdd) & (sn gt half_vdd) & (outp gt half_vdd) & (outn lt half_vdd)
  let lower = (sn lt half_vdd) & (sp gt half_vdd) & (outn gt half_vdd) & (outp lt half_vdd)
  if upper
    set high = $input
    set high_moved = 1
  else
    if lower
      set low = $input
      set low_moved = 1
    else
      set unresolved = 1
      echo "error: no clean decision at an input of $input V"
      break
    end
  end
  destroy all
end

* A bracket still touching either end of the range holds no offset.
let resolution_mv = ($high - $low)*1e3
let offset_mv = ($low + $high)/2*1e3
if $unresolved = 0
  if ($low_moved = 1) & ($high_moved = 1)
    print offset_mv resolution_mv
  else
    echo "error: the offset lies outside +-32 mV, where the search ended"
  end
end
.endc

.end
