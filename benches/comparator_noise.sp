arorangesar comparator input-referred noise, estimated from .noise over the integration window

.param tclk = 8.3333n
.csparam half_vdd = {vdd/2}

* supplies
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VCM CM 0 0.6

* transient copy, clocked by the delay chain as in the macro
* The integration window opens when CLKC crosses VDD/2 and closes when the common
* mode of XP and XN has fallen |Vthp| below VDD. From there the PMOS pair conducts
* and the latch regenerates, so later noise barely moves the decision. |Vthp| is
* read from a diode-connected copy of the PMOS pair at 100 nA per square.
VCLK CLKA 0 pulse(0 {vdd} 0.5n 200p 200p {tclk/2 - 200p} {tclk})
XCLKBUF CLK CLKA VDD 0 sg13g2_buf_4
XWCLK CLK 0 cparasitic c=20f
* 10 uA bias from a bench source on VDDH, in place of the ref_bias mirror
IBIAS VDDH IBN 10u
XDELAY CLK CLKC IBN 0 VDD 0 sar_delay
XWCLKC CLKC 0 cparasitic c=20f
XCLOCKED CM CM CLKC OUTP OUTN VDD 0 sar_comparator
XBUFP CMPP OUTP VDD 0 sg13g2_buf_1
XBUFN CMPN OUTN VDD 0 sg13g2_buf_1

* threshold replica of the PMOS pair
ITHRESHOLD THRESHOLD 0 1.54u
XTHRESHOLD THRESHOLD THRESHOLD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* noise copy with CLKC high
* XP and XN are held at their mid-window level by diode-connected PMOS from VHOLD,
* which the control loop trims. DP and DN find their own level, so the
* cross-coupled NMOS act as cascodes as they do while integrating. The holding
* devices are bench parts, and their noise is taken out of the sum.
VIN INQ CM dc 0 ac 1
XNOISE INQ CM VDD QP QN VDD 0 sar_comparator
XBUFQP CMPQP QP VDD 0 sg13g2_buf_1
XBUFQN CMPQN QN VDD 0 sg13g2_buf_1
VHOLD HOLD 0 1.5
XHOLDP xnoise.xp xnoise.xp HOLD HOLD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHOLDN xnoise.xn xnoise.xn HOLD HOLD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
* integration window
tran 2p 7n
let vthp = v(VDD)[0] - v(THRESHOLD)[0]
let xcm = (v(xclocked.xp) + v(xclocked.xn))/2
let xend = v(VDD)[0] - vthp
meas tran opens when v(CLKC)=$&half_vdd rise=1
meas tran closes when xcm=$&xend fall=1 from=$&opens
let tint = closes - opens
let midwindow = opens + tint/2
meas tran xmid find v(xclocked.xp) at=$&midwindow
let bandwidth = 1/(2*tint)
set xtarget = $&xmid
set bandwidth = $&bandwidth
set tint = $&tint

* hold XP and XN at the mid-window level
set hold = 1.5
repeat 8
  op
  let next = $hold + $xtarget - v(xnoise.xp)
  set hold = $&next
  alter VHOLD dc = $hold
end
op
let holderror = abs(v(xnoise.xp) - $xtarget)
set holderror = $&holderror

* The density is integrated from 10 kHz up to the noise bandwidth 1/(2 Tint) of the
* window. Slower noise is a fixed offset over a 1024-sample record at 10 MS/s.
noise v(xnoise.xp, xnoise.xn) VIN dec 20 10k $bandwidth 1
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let holding = onoise_n.xholdp.nsg13_lv_pmos^2 + onoise_n.xholdn.nsg13_lv_pmos^2
let density = (onoise_spectrum^2 - holding)/gain^2
let points = length(frequency)
let steps = frequency[1,points-1] - frequency[0,points-2]
let means = (density[1,points-1] + density[0,points-2])/2
let noise_uv_rms = sqrt(mean(means*steps)*(points-1))*1e6
let integration_ps = $tint*1e12
let density_nv = sqrt(density[points-1])*1e9

* A negative or missing density, or a hold that did not settle, leaves the figure unprinted.
if (vecmin(density) > 0) & ($holderror < 1e-3)
  print integration_ps density_nv noise_uv_rms
  echo "note: noise_uv_rms is an estimate from .noise at the integration-phase bias, not a transient noise run"
end
.endc

.end
