arorangesar sampling network, track error at the steepest slope of the 87 % FS record
.include $ROOT/spice/sar_sampling_network.spice
.include $ROOT/benches/logic_timing.inc

* Timing follows the conversion: each cycle tracks for four clocks, samples at the
* fifth CLK edge and holds for one clock. The first two cycles sample a still input
* and give the array's attenuation. The next eight sample a triangle whose slope is
* that of the 1.875 MHz sine at its zero crossing, up through the range and back down.
.param tclk = 8.3333n
.param tcycle = {5*tclk}
.param fin = 1.875e6
.param vfs = {0.45 + 0.45*range_high}
.param lsb = {vfs/256}
.param amplitude = {0.87*vfs/4}
.param tramp = {1/(3.14159265358979*fin)}
.csparam lsb_v = {lsb}
.csparam tcycle_s = {tcycle}
.csparam half_vdd = {vdd/2}
.csparam half_vddh = {vddh/2}
.csparam vdd_v = {vdd}

* supplies
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}

* References are another block. Here each comes from a source behind 300 ohm, the
* follower's output resistance budget, with 1 pF of MIM on the line.
VREFPS REFPS 0 {0.7125 + 0.1125*range_high}
RREFP REFPS VREFP 300
XCREFP VREFP 0 cap_cmim w=25.8u l=25.8u
VREFNS REFNS 0 {0.4875 - 0.1125*range_high}
RREFN REFNS VREFN 300
XCREFN VREFN 0 cap_cmim w=25.8u l=25.8u
VCMS CMS 0 0.6
RCM CMS VCM 300
XCCM VCM 0 cap_cmim w=25.8u l=25.8u

* input, 100 ohm per side
VINPS INPS 0 dc 0.6 pwl(0 {0.6 - 0.6*amplitude} {tcycle} {0.6 - 0.6*amplitude}
+ {tcycle + 1n} {0.6 + 0.6*amplitude} {2*tcycle} {0.6 + 0.6*amplitude}
+ {2*tcycle + 1n} {0.6 - amplitude} {2*tcycle + 12n} {0.6 - amplitude}
+ {2*tcycle + 12n + tramp} {0.6 + amplitude} {2*tcycle + 12n + 2*tramp} {0.6 - amplitude})
VINNS INNS 0 dc 0.6 pwl(0 {0.6 + 0.6*amplitude} {tcycle} {0.6 + 0.6*amplitude}
+ {tcycle + 1n} {0.6 - 0.6*amplitude} {2*tcycle} {0.6 - 0.6*amplitude}
+ {2*tcycle + 1n} {0.6 + amplitude} {2*tcycle + 12n} {0.6 + amplitude}
+ {2*tcycle + 12n + tramp} {0.6 - amplitude} {2*tcycle + 12n + 2*tramp} {0.6 + amplitude})
RINP INPS VINP 100
RINN INNS VINN 100

* Logic levels straight into the level shifters, with the routed SAR logic's own
* output ramps at its corner, as in the converter. HI6 pulses in every hold to move the
* MSB pair through VREFP and VREFN and back before the held value is read. The dc
* values set the track state for the switch resistance runs.
VTRK TRK 0 dc {vdd} pulse({vdd} 0 {4*tclk} {logic_trk_ramp} {logic_trk_ramp} {tclk - logic_trk_ramp} {tcycle})
VTRKT TRKT 0 dc {vdd} pulse({vdd} 0 {4*tclk} {logic_trktop_ramp} {logic_trktop_ramp} {tclk - logic_trktop_ramp} {tcycle})
VHI6 HI6 0 dc 0 pulse(0 {vdd} {4*tclk + 1.5n} {logic_hi_ramp} {logic_hi_ramp} 3n {tcycle})
VHI HI 0 dc 0
VLO LO 0 dc 0

* sampling network of the macro
XNET VINP VINN TRK TRKT HI6 HI HI HI HI HI HI LO LO LO LO LO LO LO
+ VREFP VCM VREFN TOPP TOPN VDD VDDH 0 sar_sampling_network

* comparator on the top plates
* CLKC is held low, the reset state in which the comparator meets every sampling
* edge, because it fires only t_d after the edge.
XCMP TOPN TOPP 0 OUTP OUTN VDD 0 sar_comparator
XCMPBUFP CMPP OUTP VDD 0 sg13g2_buf_1
XCMPBUFN CMPN OUTN VDD 0 sg13g2_buf_1

* wire loads of the lines outside the network, estimates
XWVREFP VREFP 0 cparasitic c=150f
XWVREFN VREFN 0 cparasitic c=150f
XWVCM VCM 0 cparasitic c=150f
XWVINP VINP 0 cparasitic c=50f
XWVINN VINN 0 cparasitic c=50f

* test currents for the switch resistances, zero in the transient
ITP6 0 XNET.BP6 dc 0
ITP5 0 XNET.BP5 dc 0
ITP4 0 XNET.BP4 dc 0
ITP3 0 XNET.BP3 dc 0
ITP2 0 XNET.BP2 dc 0
ITP1 0 XNET.BP1 dc 0
ITP0 0 XNET.BP0 dc 0
ITN6 0 XNET.BN6 dc 0
ITN5 0 XNET.BN5 dc 0
ITN4 0 XNET.BN4 dc 0
ITN3 0 XNET.BN3 dc 0
ITN2 0 XNET.BN2 dc 0
ITN1 0 XNET.BN1 dc 0
ITN0 0 XNET.BN0 dc 0
ICVINP VINP 0 dc 0
ICVINN VINN 0 dc 0
ICVREFP VREFP 0 dc 0
ICVREFN VREFN 0 dc 0
ICVCM VCM 0 dc 0

* The comparator's SR latch sits at its balance point in the operating point, where
* KLU failed to converge at tt or ff_hot with or without rshunt. The default solver
* converges at every corner and takes as long as KLU (297 s against 282 s at ss_cold).
* rshunt gives every node 1 Tohm to ground, the gmin across every junction.
* reltol = 1e-3 in place of the project's 1e-4 halves the run (82 s against 163 s
* at tt, high range) and moved track_error by 0.0007 LSB, the level shifter and
* sampling-order delays by at most 2.5 ps (scratch runs, benches/README.md).
.option rshunt=1e12 reltol=1e-3
.tran 10p {10*tcycle} 0 0.2n

.control
save v(xnet.xsampp.g) v(topp) v(topn) v(inps) v(inns) v(trk) v(trkt) v(hi6) v(xnet.trkh) v(xnet.trkth) v(xnet.trkthb) v(xnet.hi6h)
+ v(xnet.xsw6.sn) v(xnet.xsw5.sn) v(xnet.xsw4.sn) v(xnet.xsw3.sn) v(xnet.xsw2.sn) v(xnet.xsw1.sn)
+ v(xnet.xsw0.sn) v(xnet.xswd.sn)
+ v(xnet.bp6) v(xnet.bp5) v(xnet.bp4) v(xnet.bp3) v(xnet.bp2) v(xnet.bp1) v(xnet.bp0) v(xnet.bn6) v(xnet.bn5) v(xnet.bn4) v(xnet.bn3) v(xnet.bn2) v(xnet.bn1) v(xnet.bn0)
+ v(vinp) v(vrefp) v(vrefn) v(vcm)
run
let vindiff = v(inps) - v(inns)
let vtopdiff = v(topp) - v(topn)

* sampling instants, input there, and held value at the end of each hold
let vinput = vector(10)
let vheld = vector(10)
let cycle = 0
while cycle < 10
  let edge = cycle + 1
  meas tran tedge when v(xnet.xsampp.g)=$&half_vddh fall=$&edge
  meas tran vin find vindiff at=$&tedge
  let tread = (cycle + 1)*tcycle_s - 0.3e-9
  meas tran vtop find vtopdiff at=$&tread
  let vinput[cycle] = vin
  let vheld[cycle] = vtop
  let cycle = cycle + 1
end

* Attenuation from the two still samples, then every ramp sample referred back to
* the input. A static offset stays in the error.
let attenuation = -(vheld[1] - vheld[0])/(vinput[1] - vinput[0])
let errors = abs(-vheld/attenuation - vinput)/lsb_v
let track_error_lsb = vecmax(errors[2,9])

* top-plate common mode after sampling, for the comparator's input range
let vtopcm = (v(topp) + v(topn))/2 - v(vcm)
let tread = tcycle_s - 0.3e-9
meas tran vcmshift find vtopcm at=$&tread
let top_cm_mv = 1e3*vcmshift

* level shifter delay, worst edge of the three that switch
meas tran dtrkf trig v(trk) val=$&half_vdd fall=1 targ v(xnet.trkh) val=$&half_vddh fall=1
meas tran dtrkr trig v(trk) val=$&half_vdd rise=1 targ v(xnet.trkh) val=$&half_vddh rise=1
meas tran dtopf trig v(trkt) val=$&half_vdd fall=1 targ v(xnet.trkth) val=$&half_vddh fall=1
meas tran dtopr trig v(trkt) val=$&half_vdd rise=1 targ v(xnet.trkth) val=$&half_vddh rise=1
meas tran dtopbr trig v(trkt) val=$&half_vdd fall=1 targ v(xnet.trkthb) val=$&half_vddh rise=1
meas tran dtopbf trig v(trkt) val=$&half_vdd rise=1 targ v(xnet.trkthb) val=$&half_vddh fall=1
meas tran dhir trig v(hi6) val=$&half_vdd rise=1 targ v(xnet.hi6h) val=$&half_vddh rise=1
meas tran dhif trig v(hi6) val=$&half_vdd fall=1 targ v(xnet.hi6h) val=$&half_vddh fall=1
let lvlshift_ns = 1e9*max(max(max(dtrkf, dtrkr), max(dtopf, dtopr)), max(max(dtopbr, dtopbf), max(dhir, dhif)))

* input switches open after the top plate, earliest of the eight
meas tran ttop when v(xnet.xsampp.g)=$&half_vddh fall=1
meas tran t6 when v(xnet.xsw6.sn)=$&half_vddh fall=1
meas tran t5 when v(xnet.xsw5.sn)=$&half_vddh fall=1
meas tran t4 when v(xnet.xsw4.sn)=$&half_vddh fall=1
meas tran t3 when v(xnet.xsw3.sn)=$&half_vddh fall=1
meas tran t2 when v(xnet.xsw2.sn)=$&half_vddh fall=1
meas tran t1 when v(xnet.xsw1.sn)=$&half_vddh fall=1
meas tran t0 when v(xnet.xsw0.sn)=$&half_vddh fall=1
meas tran td when v(xnet.xswd.sn)=$&half_vddh fall=1
let topen = min(min(min(t6, t5), min(t4, t3)), min(min(t2, t1), min(t0, td)))
let sample_order_ns = 1e9*(topen - ttop)

print attenuation top_cm_mv track_error_lsb lvlshift_ns sample_order_ns

* Switch resistances from dc runs with a test current of 2 uA per unit into every
* bottom plate, drawn back out of the far node so that the references and the input
* stay at their own levels. The input switch is swept over the input range and its
* worst point kept.
alter itp6 dc=128u
alter itp5 dc=64u
alter itp4 dc=32u
alter itp3 dc=16u
alter itp2 dc=8u
alter itp1 dc=4u
alter itp0 dc=2u
alter itn6 dc=128u
alter itn5 dc=64u
alter itn4 dc=32u
alter itn3 dc=16u
alter itn2 dc=8u
alter itn1 dc=4u
alter itn0 dc=2u
alter icvinp dc=254u
alter icvinn dc=254u
dc vinps 0.3 0.9 0.025
let ronc_in_b6_ns = vecmax(v(xnet.bp6) - v(vinp))/128e-6*64*6.3e-6
let ronc_in_b5_ns = vecmax(v(xnet.bp5) - v(vinp))/64e-6*32*6.3e-6
let ronc_in_b4_ns = vecmax(v(xnet.bp4) - v(vinp))/32e-6*16*6.3e-6
let ronc_in_b3_ns = vecmax(v(xnet.bp3) - v(vinp))/16e-6*8*6.3e-6
let ronc_in_b2_ns = vecmax(v(xnet.bp2) - v(vinp))/8e-6*4*6.3e-6
let ronc_in_b1_ns = vecmax(v(xnet.bp1) - v(vinp))/4e-6*2*6.3e-6
let ronc_in_b0_ns = vecmax(v(xnet.bp0) - v(vinp))/2e-6*1*6.3e-6
print ronc_in_b6_ns ronc_in_b5_ns ronc_in_b4_ns ronc_in_b3_ns ronc_in_b2_ns ronc_in_b1_ns ronc_in_b0_ns
alter icvinp dc=0
alter icvinn dc=0

* Bottom plates in hold, every bit to VREFP on the P side and VREFN on the N side.
* The top plates stay on VCM to give them a dc path.
alter vtrk dc=0
alter icvrefp dc=254u
alter icvrefn dc=254u
alter vhi6 dc=$&vdd_v
alter vhi dc=$&vdd_v
op
let ronc_refp_b6_ns = (v(xnet.bp6) - v(vrefp))/128e-6*64*6.3e-6
let ronc_refp_b5_ns = (v(xnet.bp5) - v(vrefp))/64e-6*32*6.3e-6
let ronc_refp_b4_ns = (v(xnet.bp4) - v(vrefp))/32e-6*16*6.3e-6
let ronc_refp_b3_ns = (v(xnet.bp3) - v(vrefp))/16e-6*8*6.3e-6
let ronc_refp_b2_ns = (v(xnet.bp2) - v(vrefp))/8e-6*4*6.3e-6
let ronc_refp_b1_ns = (v(xnet.bp1) - v(vrefp))/4e-6*2*6.3e-6
let ronc_refp_b0_ns = (v(xnet.bp0) - v(vrefp))/2e-6*1*6.3e-6
let ronc_refn_b6_ns = (v(xnet.bn6) - v(vrefn))/128e-6*64*6.3e-6
let ronc_refn_b5_ns = (v(xnet.bn5) - v(vrefn))/64e-6*32*6.3e-6
let ronc_refn_b4_ns = (v(xnet.bn4) - v(vrefn))/32e-6*16*6.3e-6
let ronc_refn_b3_ns = (v(xnet.bn3) - v(vrefn))/16e-6*8*6.3e-6
let ronc_refn_b2_ns = (v(xnet.bn2) - v(vrefn))/8e-6*4*6.3e-6
let ronc_refn_b1_ns = (v(xnet.bn1) - v(vrefn))/4e-6*2*6.3e-6
let ronc_refn_b0_ns = (v(xnet.bn0) - v(vrefn))/2e-6*1*6.3e-6
print ronc_refp_b6_ns ronc_refp_b5_ns ronc_refp_b4_ns ronc_refp_b3_ns ronc_refp_b2_ns ronc_refp_b1_ns ronc_refp_b0_ns
print ronc_refn_b6_ns ronc_refn_b5_ns ronc_refn_b4_ns ronc_refn_b3_ns ronc_refn_b2_ns ronc_refn_b1_ns ronc_refn_b0_ns

* hold, every bit at VCM
alter icvrefp dc=0
alter icvrefn dc=0
alter icvcm dc=508u
alter vhi6 dc=0
alter vhi dc=0
op
let ronc_vcm_b6_ns = (v(xnet.bp6) - v(vcm))/128e-6*64*6.3e-6
let ronc_vcm_b5_ns = (v(xnet.bp5) - v(vcm))/64e-6*32*6.3e-6
let ronc_vcm_b4_ns = (v(xnet.bp4) - v(vcm))/32e-6*16*6.3e-6
let ronc_vcm_b3_ns = (v(xnet.bp3) - v(vcm))/16e-6*8*6.3e-6
let ronc_vcm_b2_ns = (v(xnet.bp2) - v(vcm))/8e-6*4*6.3e-6
let ronc_vcm_b1_ns = (v(xnet.bp1) - v(vcm))/4e-6*2*6.3e-6
let ronc_vcm_b0_ns = (v(xnet.bp0) - v(vcm))/2e-6*1*6.3e-6
print ronc_vcm_b6_ns ronc_vcm_b5_ns ronc_vcm_b4_ns ronc_vcm_b3_ns ronc_vcm_b2_ns ronc_vcm_b1_ns ronc_vcm_b0_ns
.endc
.end
