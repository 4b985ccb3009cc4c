# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs of
the blocks, with the drawn array extracted wherever a bench holds it after it was drawn. Runs named "scratch"
are plain ngspice decks outside the project; the others are `signoff sim` runs of the named bench.

## References

**Bias outputs 7 % high.** Scratch DC, every corner. Channel-length modulation in the L = 2 um NMOS input
mirror of ref_bias, whose output sits 1.4 V above the diode. Fixed by L = 8 um; the outputs are now within 1 %.

**Trim run too slow.** The `trim` bench took about 20 s a sample, because each of its 17 operating points
needed gmin stepping. It now sweeps one code source in a DC sweep and takes about 3.5 s.

**Untrimmed VFS error up to 3 %.** `trim` at tt, sample 2, first follower. Scratch Monte Carlo showed 5.5 mV
of offset per follower: L mismatch of the replica at L = 0.45 um (4.6 mV) and the error amplifier's sinks at
low overdrive (about 4 mV). Fixed with the followers at L = 0.9 um, long narrow sinks on their own diode and a
40/2 um input pair. Now 1.18 mV per follower.

**DAC kick residue 0.48 / 0.54 mV at ff_hot.** Scratch kick test (47 fC in 0.2 ns, residue 1.6 ns later,
limit 0.44 mV). The wider follower coupled more of the kick through its gate-source capacitance, and a 0.5 pF
decoupling capacitor at OUT slowed the recovery. Without that capacitor the residue is 0.24 / 0.26 mV.

**Trim step up to 1.054 % of VFS.** ff_hot (bcs), low range. The heads of the narrow trim resistors made up
23 % of each and do not follow the sheet resistance over corners. Fixed with 8 um wide trim resistors and a
nominal step of 0.99 %.

## Comparator and delay

**Latch memory.** Scratch decision bench at tt: with the StrongARM outputs driving the NAND latch directly,
the stored state loaded the two sides unequally and decisions stuck to the previous result at 0.88 mV.
Moving the latch inputs to the bottom NMOS fixed tt, but at ff_hot the comparator then decided against the
input every cycle. Two buffer inverters on each side fixed it at every corner.

**Noise above target.** First cut (8/0.3 um pair, no integration capacitors): 299 / 202 / 478 uV at
tt / ss_cold / ff_hot in a scratch noise deck, over the 350 uV design target at ff_hot. A 16 um pair and
25 fF of MIM on each integration node give 140 / 97 / 241 uV (`comparator_noise`).

**Noise method.** Holding the integration nodes at low impedance exaggerated the flicker noise of the
cross-coupled NMOS (523 uV at ss_cold). The bench now holds the latch nodes instead and leaves the
integration nodes free. Integrating with a sinc² weight out to 1 THz did not converge, since the
input-referred density rises at high frequency; the noise bandwidth 1/(2 T_int) is used.

**Delay spread over corners.** Two starved stages on MIM loads gave 3.38 / 4.47 / 2.96 ns (tt / ss_cold /
ff_hot), over 4.3 ns at ss_cold. One starved stage with 73 fF ramped longer than the CLK high time and lost
CLKC pulses. Two starved stages with inverters between them, still on MIM, gave 3.87 / 5.03 / 3.33 ns,
because MIM is 10 % high at wcs while the current drops. MOS gate capacitance as the ramp load brought the
ss/tt ratio from 1.30 to 1.14: 3.46 / 3.95 / 3.33 ns (`delay`).

**Noise bench cut short at ss_cold.** The 5 ns transient ended before CLKC fired and the measure failed.
It runs 7 ns now.

## Whole converter

**adc run over its time limit.** `adc` at tt, high range, with the project's gear integration at reltol =
1e-4, was stopped by its 40-minute limit before the record ended. The converter held about 1440 PSP
transistors where the plan counted 800, and each Newton iteration took 11 to 15 ms. Two changes brought the
run within its limit. The ladder's tap selection went from transmission-gate trees (266 transistors) to one
PMOS-only and one NMOS-only tree and two range switches in the string (88 transistors), with the trim, loops
and startup rows checked again at every corner. The adc deck itself integrates with the trapezoidal method at
reltol = 1e-3, which needs 2.3 times less CPU and was compared with gear on the first 230 ns
(benches/README.md). With the solver change below, the whole CI run took 26 to 29 minutes on 8 cores.

**adc at ss_cold ten times slower than at tt.** The first ss_cold runs of `adc` had not ended after 65
minutes, twice as long as the tt runs beside them. A scratch run of the deck at ss_cold needed 364 s for its
first 30 ns, where tt takes about 0.9 s a nanosecond once its operating point is found. The default sparse
solver's pivoting was the cause, as it had been for the sampler bench. KLU alone could not find the operating
point, because the top plates float while the sampler is open. The deck now runs KLU with rshunt = 1e12 (1
Tohm from every node to ground, the same conductance as the gmin across every junction), and the same 30 ns
take 18 s. Over the first 230 ns at tt the decision voltages agreed with the sparse solver's within 0.17 mV on
residues above 10 mV and 11 uV below.

**Trapezoidal rule stopping the converter runs.** Undamped, the trapezoidal rule let the standard record at
ff_hot, low range, on the extracted array ring until the step collapsed at 889 ns ("timestep too small,
cause unrecorded"). Damped by xmu = 0.45, that run passed, but the crossing fast_mos_slow_passives, high
range, stopped at 14.08 ns with "timestep too small, trouble with node vinp" while CLKC rose in the first
track phase, and the 24-sample record of `make adc-long` at ff_hot stopped at 2.247 us ("cause
unrecorded"). The trapezoidal rule does not damp a mode much faster than its step, and xmu = 0.45 damps it
only a little. Scratch runs of the first 30 ns of the
failing crossing passed with xmu = 0.3, with backward Euler and with second-order gear, all at reltol =
1e-3 (23, 24 and 26 CPU-seconds). The decks now integrate with gear at reltol = 1e-3, which damps fast modes
and is second order, and cost 12 % more than the damped trapezoidal rule over the first 230 ns at tt
(benches/README.md). With gear, `make adc-long` ran both 24-sample records to their end (code
error 1 LSB at both corners, ref_settle 0.274 LSB at ff_hot), and so did the adc bench at all four crossings
(doc/corners.md).

**Gates kicked beyond the rails.** The stress bench's first runs (`signoff sim signoff/arorangesar.toml
stress`, high range) found max(|VGS|, |VGD|) of an sg13_hv device 0.367, 0.357 and 0.362 V beyond its rails at
tt, ss_cold and ff_hot, against the own row's 0.1 V. The worst is XMPN1 of the smallest switch cells at the
end of a conversion: as HIH falls, hib rises at the PMOS next to gp, and that PMOS's channel charge lifts gp
to 3.67 V while tref still holds XMPN1's gate low. The figures of 3.68 V at tt and 3.91 V at ff_hot that
an earlier scratch run reported were gate to bulk of the input PMOS XMIPP, which the inverted channel
shields from the oxide. Three attempts, none kept:

- hib and lob at the supply end of the gp and gn stacks and tref at the output gave 0.282, 0.295 and
  0.260 V, but gp and gn rose 49 to 78 ps later, because the stacks' inner nodes are no longer
  precharged, while the references' settling at the crossing fast_hot_low_supply still missed its row
  (above). The sampler bench was unchanged, and the adc bench at ff_hot, low range, gave code error
  1 LSB and ref_settle 0.266 LSB against 0.259.
- On top of that, XMSP and XMQP with a fifth to a quarter of their channel area at the same L/W gave 0.196 V
  at tt and 0.182 V at ss_cold, but the ff_hot run stopped at 214 ns with "timestep too small" at node vinp,
  and the faster sn took away the slow edges that the input switch relies on: the sampling order fell from
  438 to 299 ps and sn's rise at the return to tracking from 734 to 376 ps.
- On top of both, half-size thin-oxide dummies on the level shifters' x1 and x2 nodes, driven from the
  opposite input, cut the shifters' own kick from 0.195 to 0.133 V, but the macro's worst rose to 0.218 V at
  ss_cold, because the shifted edges moved the kick on tref, and the shifter's delay rose by 6 to 12 ps.

Each cut in the kick came from a faster or differently ordered edge in the decode, whose slow edges set the
break-before-make and the input switch's charge, or cost the settling time that the references need, so
the row stays missed with its figure (signoff/pending, gate_overshoot, and doc/attempts). With the faster HI
and LO level shifters (the reference settling entry below) the kicks are 0.298, 0.345 and 0.280 V (CI run of 2026-12-25).

**Junctions forward-biased in the switch decode.** With the terminals of every MOS device saved, the stress
bench (`signoff sim signoff/arorangesar.toml stress --corner tt,ss_cold,ff_hot -j 2 --at range_high=1`,
2026-12-25) found junctions forward-biased by 0.502, 0.500 and 0.501 V at tt, ss_cold and ff_hot, all in
sg13_hv PMOS of sar_dacsw. The worst node is the middle of the PMOS stack that drives gn (gn2, between XMNP2
and XMNP3) or gp (gp2), and it passes 0.4 V in every bit's cell, as do the inner nodes of the VCM gate's NMOS
stacks (gc3, gc4, below ground) in the two largest bits. When HIH rises while lob is already high, both PMOS
around gn2 are off, and XMNP2's rising gate lifts the floating node about 0.5 V above VDDH through its
overlap capacitance. Only the junction itself discharges it, so at tt gn2 of bit 4 stays 0.2 to 0.3 V above
VDDH for 130 ns, while at ff_hot it falls below 0.3 V within 0.25 ns. The thin-oxide worst is 0.23 to 0.24 V
at the source of the comparator's latch NMOS XML3 (tt, ss_cold), and the smallest switch cells' XMQN drains
reach 0.38, 0.45 and 0.30 V. The kit's JUNCAP2 parameters put the charge injected by every junction of the
macro over the run at under 0.3 fC at ff_hot, with 0.34 uA at the peak, and far less at the other corners.
Not mended: a stack that never leaves its middle node floating while the gate next to it rises, or a small
keeper on gn2 and gp2, would remove the kick, and neither has been tried.

## Model and logic

**A planted comparator fault that no row would catch.** The comparator's integration capacitors drawn a
tenth of their area (1.26 um square) were the first candidate for the circuit fault that moves a model
figure. `comparator_noise` on a patched copy gave 300 uV at ff_hot and 165 uV at tt, against 241 and 140 uV,
because the input pair's own drain capacitance then sets most of the integration. At 300 uV the model's ENOB
in the low range stays near 7.8 bits, so neither the noise row (500 uV) nor a model row would fail. The
planted fault is a slipped decimal point in the length of the ladder's upper centre resistor instead
(tests/faults/ladder_centre_length.patch). It moves the model's full scale from 0.90 to 0.62 V at ff_hot, and
the -0.5 dBFS sine clips to 2.7 bits.

**Clock to output of the DAC controls over 0.8 ns.** The first routed SAR logic missed the 0.8 ns clock to
output of trk and trk_top at the slow corner by 0.15 ns and hi[2] by 0.10 ns (register, inverter, port
buffer: 0.44 ns of clock tree, 0.30, 0.07 and 0.13 ns). Without port buffers (DONT_BUFFER_PORTS), with buf_8
in the clock tree and a denser core (tree 0.36 ns), the same path arrives at 0.75 ns with the 5 % derate and
setup slack is +46 ps at the slow corner (`make flow`, build/flow/reports). A tree of buf_16 alone gained
16 ps more for 0.43 mW in place of 0.34 mW, and was not kept.

**Reference settling at fast_hot_low_supply.** This crossing pairs the slow Liberty's routed delays with the
shortest t_d (2.905 ns), and ref_settle reached 0.555 LSB in the low range and 0.572 LSB in the high range,
against 0.5. The worst decision is the one after bit 5 switches: its step lifts VREFN by 18.6 mV, and the
follower, recovering with a time constant of about 0.4 ns, was still 0.76 to 0.45 LSB away when CLKC fired
1.53 ns after the switch gate (scratch run of the crossing deck's first 200 ns, and `signoff sim
benches/crossings.toml adc --corner fast_hot_low_supply`). Every 0.1 ns taken off the path from CLK to the
switch gate takes about a fifth off that error. Two changes each met the row alone, and both are kept.

- The clock tree's root buf_8 only repeated the macro's own CLKB buffer, which also drives sar_delay.
  scripts/flow_post_cts.tcl now removes it and connects the eight leaf buffers to the clock port, and the
  netlist and the delay bench carry their 0.1 pF on CLKB. At the slow corner the tree's latency fell from
  0.36 to 0.17 ns and the clock to output from 0.72 to 0.65 ns (trk) and from 0.70 to 0.60 ns (hi), with
  setup slack +0.12 ns, hold slack +0.12 ns and no route violations (`make flow`), and the logic's power
  from 0.341 to 0.315 mW. t_d at ss_cold became 3.98 ns. Alone, this gave 0.387 LSB at the crossing, low range.
- The HI and LO level shifters' OUT rose 0.41 ns after their input at this crossing, because a 3 um pull-up
  drives the MSB decode. Their output pull-up is now 10 um and their pull-downs 18 um with 36 um cascodes,
  while TRK and TRKT keep the old sizes so that the sampling edge does not move. The MSB switch gate rises
  0.18 ns earlier and falls 0.1 ns later, for 36 uW more on VDDH at tt. Alone, this gave 0.383 LSB.

With both, the crossing gave 0.262 LSB in the low range and 0.264 LSB in the high range, with a code error
of 1 LSB in each, and the tt run of the high range met every row at 3.68 mW (development runs before the
cshunt change below; the crossing runs of this landing are in doc/corners.md).

**Timestep too small with the routed logic delays.** The routed delays reach the deck through one XSPICE
buffer for each output, behind an input bridge and a cosim output of 1 ps each. With that deck the adc bench
ran to its end at all three corners and both ranges in CI, but at the crossing fast_hot_low_supply, high
range, the run stopped at 1.280 us with "timestep too small ... cause unrecorded", 0.4 ns after a comparator
decision (`signoff sim benches/crossings.toml adc`). The deck before the routed delays had 0.1 ns in the
bridge and the cosim and no buffers, and had run every record to its end. With 0.1 ns in each and the
buffers carrying the rest of each routed delay, the crossing ran to its end (ref_settle 0.567 LSB, doc/corners.md),
but the CI run of that deck stopped the tt run of the low range at 1.673 us the same way, again about 0.4 ns
after a decision, with a step of 1.25e-21 s. The deck went back to 1 ps, and scratch runs of both failing records then found the cause's shape. A run of
the crossing that saved every node up to 10 ps before the stop showed CLKC half way up its edge and the
comparator's evaluation starting, with no XSPICE event near, so the earlier reading of a decision 0.4 ns
before was wrong. The step of 1.25e-21 s is an eighth of ngspice's smallest step (1e-20 s), the cut after a failed solve. Newton
failed at every step down to it, and no node or instance was named. Both records stopped at exactly the same
time when run again (1.28038 and 1.67269 us). The option minbreak = 1e-14 and itl4 = 50 changed nothing,
and trtol 1 ran the crossing past the stop for 34 % more CPU. A minimum capacitance of 10 aF from every
node to ground (cshunt = 1e-17) ran the crossing past its stop and the tt record of the 0.1 ns deck to its
end at no extra cost (27,715 against 27,682 iterations over the first 230 ns at tt), with every decision
voltage within 52 uV and every CLKC edge within 11.5 ps of the deck without it. The converter decks now
carry it. It is not a cure: the 24-sample record of `make adc-long` at ss_cold, low range, then stopped the
same way at 2.251 us (build/records_new, 2026-12-25), and a scratch run of that record that saved every node
up to 10 ps before the stop again found CLKC half way up its edge. All three stops come as the comparator's
tail switch turns on and its reset devices turn off. Which element fails to converge is still not known.
The stops fit a device that applies voltage limiting at every Newton iteration, which ngspice counts as
non-convergence without naming a node, but this was not shown. Five
attempts are recorded here (0.1 ns bridges, minbreak, itl4, trtol 1 and cshunt), and the stop stands in
signoff/pending (converter_timestep_stop).

The next four attempts looked for the element itself (scratch runs in build/dev, 2026-12-25, each from a
copy of the deck that only adds saves or one option).

- Attempt 6, the forward-biased junction. The ss_cold record of the last landing's deck was run again with
  every node saved from 2.236 us and the flattened netlist listed. It stopped at the same 2.25067 us with a
  step of 1.25e-21 s. From the listing and the saved nodes, the drain and source junctions of all 996 MOS
  devices were checked over the last 14.6 ns. At the last accepted point none was forward-biased by more
  than 0.3 mV. The largest forward bias in the window was 0.457 V, on the drains of XMQN in the two
  smallest switch cells, 4.7 ns before the stop, where Newton had converged. So this stop was not a junction
  being limited. CLKC was half way down its falling edge (0.80 to 0.51 V over the last accepted step of
  0.236 ns), the comparator had just decided the MSB and its reset devices were turning on, and no XSPICE
  input (CLKB, RST_N, CMP) was near its threshold. The stress bench now holds the largest junction forward
  bias of every device as a figure (junction_forward_v).
- Attempt 7, NaN. The same run with `set ngdebug` reported NaN at node vref ten times during the operating
  point's gmin stepping and then stopped reporting, so it could not show whether a NaN stands behind the
  stop. itl4 = 100 and `convlimit = 0` (no limiting of XSPICE inputs) left a later stop exactly in place
  (same time, same message), so neither the iteration count nor the bridges' input limiting is the cause.
- Attempt 8, the records of this landing's deck. With the logic's routed output ramps in place of the kit
  buffers, `make records` stopped 3 of its first 9 runs, all at ff_hot: small, low range, at 214.23 ns and
  nyquist, high range, at 422.46 ns, both "trouble with node vinp", and adc_long, high range, at 1.456 us,
  cause unrecorded. Saving every node of the first showed CLKC at the top of its rising edge while the
  array tracked, with both top plates on VCM: the comparator was resolving its own shorted inputs,
  regenerating from microvolts, and kicking the array and VINP. The "vinp" stops recorded above
  (fast_mos_slow_passives at 14.08 ns, the trtol 3 runs) came at the same phase. Such a comparison is
  metastable by construction and serves no purpose, because the logic ignores CMP in its four tracking
  states. sar_delay now takes HOLD, driven by TRK, and its driver is a NOR, so CLKC stays low while the
  array tracks. One inverter behind the slow starved ramp also gave CLKC a 0.7 ns edge, during which the
  latch starts to regenerate while its reset devices still conduct, so two small stages now square the ramp
  up before the NOR. t_d came out at 3.44, 4.02 and 3.32 ns and the decision time at 0.43, 0.80 and
  0.32 ns (tt, ss_cold, ff_hot; 0.54, 0.91 and 0.36 ns before), with the ramp capacitors grown from 1.3 to
  1.33 um square to keep t_d.
- Attempt 9, the latch at power-up and the step control. With HOLD the comparator no longer fires during
  reset, and the first three runs of the next `make records` stopped at 5.74 ns (ss_cold), 299.8 ns and
  666.5 ns (ff_hot, "trouble with node vref" and "ibias"). The first came from the operating point: the SR
  latch sat at its balanced solution, both outputs at 0.531 V, until numerical noise tipped it (a .nodeset
  did not move it, an .ic does). The decks now start the latch decided, and they keep ngspice's own trtol of
  1 for circuits with XSPICE parts instead of 2. Each of tmax = 0.2 ns, tmax = 0.1 ns, trtol 1 and
  rshunt = 1e11 also ran one or two of these stops past their time, but any change of the trajectory does
  that, so a single case proves nothing. What weighs is the record of each setting: trtol 2 stopped the three
  records above before this landing and 6 of 12 runs with the routed ramps, while every trtol 1 run recorded
  here ended (the gear CI runs before Attempt 6, both adc-long records and the crossing above). trtol 1 costs
  about a fifth more CPU a run (Attempt 6 below).

With all of this, `make records` (2026-12-25) ran 19 of its 20 runs to their end, and the small record at
ff_hot, high range, stopped at 49.72 ns with "timestep too small, cause unrecorded" while CLK's falling edge
ran through the delay line (benches/README.md). That case reaches its stop in one CPU-minute with every node
saved, which makes it the test for the next attempt. The element that fails is still not named, so the stop
stays in signoff/pending (converter_timestep_stop). The evidence so far points at the solver rather than at a
device: each stop repeats to the picosecond, Newton fails at every step down to 1e-20 s, itl4 = 100 changes
nothing, and the node named (vinp, vref, ibias or none) is a quiet one. Two mechanisms would fit and were not
shown. ngspice keeps the KLU pivot order of the last full factorisation through every retry, and the OSDI
PSP model starts each retry from the last failed Newton iterate rather than from a prediction.

- Attempt 10, the linear solver. The 60 ns case above was run with one setting changed at a time (scratch
  runs in build/dev, 2026-12-26, ff_hot, high range). With KLU it stops at 49.7194 ns every time, also when the
  deck reruns itself after the stop. With rshunt = 1e13 in place of 1e12, or gmin = 1e-13 in place of 1e-12, KLU
  runs past it to 60 ns, although neither changes any node by a measurable amount. With the Sparse 1.3 solver
  in place of KLU the whole record ran to its end and met every row (code error 0 LSB, ref_settle 0.027 LSB,
  35.2 CPU-minutes), but Sparse at trtol 2 stopped the same record at 808.15 ns with the same message and the
  same 1.25e-21 s step. So the stop belongs to neither solver, and it is not a physical event at that instant,
  because taking 0.9 pS off every node's shunt to ground removes it. Newton fails at steps
  where every capacitor's companion conductance dwarfs the devices, where a real limiting device would converge
  at once. This fits a Jacobian that disagrees with its own residual (a charge or current whose stamped
  derivative is wrong near a bias point) or a factorisation that reuses an ordering unfit for such steps, and
  ngspice reports neither. Naming the instance needs a simulator that reports which device flags
  non-convergence, and the ngspice on this machine does not. Over the first 230 ns at tt, Sparse gave every
  decision voltage within 6.7 uV and 0.05 % of KLU's for 23 % more CPU (311 against 252 CPU-seconds), and
  Sparse at trtol 2 flipped a decision; neither was kept, since the Sparse run that ended is one case and the
  trtol 2 run shows that Sparse stops too. The decks keep KLU at trtol 1, and the stop stays pending.
- Attempt 11, Sparse in every whole-converter deck. The logic's split into a sequencer and a register
  (for the dual macro) moved the single block's routed delays and ramps, and with them every trajectory. The
  next CI run on a clean clone (2026-12-26, KLU, trtol 1) ran five of its six adc runs to their end with the
  figures of the run before, but stopped the one at ff_hot, low range, at 1.291 us with "timestep too small,
  cause unrecorded", and so ended SIGNOFF FAIL. On KLU at trtol 1 that makes 3 stops in 53 whole-converter runs
  since the comparator clock was held during tracking: the 20 records (one stop), three CI runs of six adc runs
  (one stop), the 7 runs of `make dual`, the 2 dual runs of that CI run, one scratch dual run, and the first 5
  dual runs on the single logic's timing (one stop, at ff_hot, low range, 166.43 ns). The decks now solve with Sparse 1.3, which ran
  the only stop that was tried on it to its end, gave every decision within 6.7 uV of KLU over the first 230 ns
  at tt, and costs about 23 % more CPU a run. The CI run of this landing (benches/README.md) is its first whole
  record set; Sparse is not shown to be free of the stop, which stays pending.

  The records and `make dual` then ran again on Sparse (2026-12-26, benches/README.md): 26 of their 27 runs
  ended and met every row, and the small record at ff_hot, high range, stopped at 1.05801 us with "timestep
  too small, cause unrecorded" and the same step of 1.25e-21 s. It is the record, corner and range that
  stopped on KLU at 49.72 ns, and that ran to its end on Sparse before the logic's split moved the routed
  ramps. With the two CI runs on Sparse (6 adc and 2 dual runs each, all ended, 2026-12-26), Sparse has
  stopped 1 of 43 whole-converter runs. It thus stops the deck too, less often in this tally (1 in 43
  against 3 in 53 on KLU), and the stop stays pending (converter_timestep_stop) with its failing element
  not named. That record at ff_hot, high
  range, is the case for the next attempt: it stops on both solvers, in 1 to 23 CPU-minutes.
- Attempt 12, a short case on Sparse and the state at its stop (scratch runs of that record's deck in
  build/a12, 2026-12-26, one thread each, ff_hot, high range, nothing else changed unless named). With
  rshunt = 1e13 in place of 1e12 the deck stops at 49.7132 ns in 50 CPU-seconds, every time it is run (three
  runs, one of them with every node saved from 45 ns). That is within 6.2 ps of the instant at which KLU
  stopped the same record of the earlier deck (49.7194 ns), which points at the circuit's state at that
  instant rather than at either solver's arithmetic. At the last accepted point CLK had fallen, the
  delay line's first ramp S1 was at 0.995 V and its second ramp S2 at 0.607 V, both in the steepest part of
  their swing. The steps had doubled at every point over the last 0.6 ns, from 38 ps to 221 ps, and
  the last step moved S1 by 0.099 V and S2 by 0.114 V. Newton then failed at every step down to
  1.25e-21 s, without naming a node. Of four one-line changes to the same 60 ns case, three ran past
  49.71 ns to 60 ns: tmax = 0.1 ns in place of 1 ns (59.6 CPU-seconds), cshunt = 2e-17 in place of 1e-17
  (60.7) and ideal 20 fF capacitors in place of the delay line's two MOS gate capacitors (67.2, a diagnostic
  change only). The fourth, maxord = 1 (backward Euler), stopped at 0.2 ps. Since 10 aF more on every node
  also removes the stop, none of them names the element. The long step across the ramps is the one lead
  that this case adds. A tmax of 0.1 ns would cap the steps there at about the same CPU over these 60 ns,
  but it has not been run on whole records, and one case proves nothing, so it is not in the decks; it is
  the next attempt, to be judged on a tally of whole runs as Sparse was.
  The whole record (1.7 us) was also run four ways. Unchanged on Sparse it stopped again at 1.05801 us
  (19.5 CPU-minutes), so that stop repeats too. With gmin = 1e-13 it stopped earlier, at 591.4 ns, with
  "trouble with node vinp" (11.8). With rshunt = 1e11 it ran to its end (30.0), and so did KLU on this
  landing's deck (25.2). Each of these settings has now both ended some runs and stopped others.
  With tmax = 0.1 ns, three whole records at ff_hot ran to their end: the stopping one (code error 0 LSB,
  ref_settle 0.029 LSB, 27.2 CPU-minutes), small in the low range (0 LSB, 0.029 LSB, 26.6) and nyquist in
  the high range (1 LSB, 0.027 LSB, 26.8), against 0 LSB and 0.028 LSB and 1 LSB and 0.028 LSB in the Sparse
  records. They took less CPU than those records (35.0 and 38.2), but they ran three to six side by side
  where the records ran eight, so the cost of the smaller step is not separated. tmax = 0.1 ns is the next
  attempt for the whole tally (the records, `make dual` and CI), and it stays out of the decks until that
  tally has run with it.

**Logic outputs timed at 20 fF and rebuffered in the deck.** The SDC loaded every output of the SAR logic with
20 fF, while each HI and LO output drives 55 fF of level-shifter gate and TRK and TRK_TOP 41 fF, each with
about 25 fF of route. The adc deck then put a kit buffer behind each output bridge, whose delay added to the
routed one although the routed block has no such cell. With the real loads in the SDC (80, 66 and 50 fF), the
flow's own repair drives the DAC controls through buf_4 and buf_8 cells, and the slow Liberty's clock to
output went from 0.57 to 0.65 ns to 0.67 to 0.68 ns, with setup slack +0.085 ns (`make flow`, 2026-12-25).
The deck's buffers are gone, and each bridge now ramps with the routed output transition behind the routed
delay (benches/README.md). At fast_hot_low_supply, low range, ref_settle went from 0.261 to 0.234 LSB
(`signoff sim benches/crossings.toml adc`, 2026-12-25).

**Model parameters counted from the comparator clock's first edge.** Once CLKC stayed low while the array
tracks, the whole .ci/run on a clean clone (2026-12-25) ended SIGNOFF FAIL for arorangesar: every adc and
model run stopped after its transistor run, because the model's whole-macro parameters took t_d at the sixth
CLKC edge of the run, which had been the MSB decision only while CLKC fired in every clock (t_d came out at
45.2 ns and the model refused it), and benches/model_references.sp measured the same edge and failed. Both now
take the first and second CLKC edges after the sampling edge. Every transistor run of that CI run had ended,
and the model with noise off on their saved records agreed within 1 LSB at tt, ss_cold and ff_hot in the
high range (scratch runs of 2026-12-25 on the CI run's waves).

## Dual macro

**Shared followers at the single macro's current.** Both channels of arorangesar_dual take charge from VREFP
and give it to VREFN at every DAC step, so their kicks add. On a scratch dual whose two arrays step together
(3 conversions, low range, extracted arrays, 2026-12-26), the followers at the single macro's 300 uA left
VREFP - VREFN 0.386 LSB from its settled value at ff_hot and 1.665 LSB at fast_hot_low_supply, against 0.5.
The plan had expected about 0.48 and 0.53 LSB by doubling the single macro's residue, but a source follower
recovers from a push up only through its sink current, so VREFN, pushed up by both arrays, settles far more
slowly than VREFP. The plan's lever, taking the VCM driver from 300 to 100 uA, did not exist: ref_bias already
gives VCM a third of the followers' bias, so it runs at 100 uA in the single macro. The dual runs VREFP and
VREFN at 400 uA each (ref_follower's main_fingers and sink_fingers) and keeps VCM at 100 uA, which gave 0.152
and 0.683 LSB with VCM at 33 uA and, with VCM at 100 uA, 0.080 LSB at tt and 0.448 LSB at
fast_hot_low_supply (benches/README.md, Dual macro). 500 uA on both lines gave 0.371 LSB at the crossing, at
about 0.66 mW more than the 5.0 mW budget holds.

**A 33-bit output vector in d_cosim.** ngspice's Verilator shim tests each output bit with a shift of a 32-bit
integer, so bit 32 of the dual logic's first 33-bit output vector (trk) read bit 0 (dout_b). Both channels
gave code 128 on every sample of the first dual runs, because the bottom plates never tracked. A deck of the
logic alone with channel B's comparator input held high showed TRK following DOUTB. The cosim wrapper now
leaves trk out of a 32-bit vector, and the deck drives TRK from trk_top, which the sequencer sets exactly as
trk, through trk's own routed delay and ramp.

## Verification cost

A whole-converter run must stay at or under 6 CPU-minutes at every corner. Each attempt below was measured
side by side with the deck it replaced, in one session on this machine with other runs beside it, and
compared on the top-plate voltage at every comparator decision of the record.

**Attempt 1, looser step control for the XSPICE parts.** ngspice lowers trtol from 7 to 1 for the whole
circuit when the deck holds XSPICE devices. `set xtrtol=7` halved the tt run (scratch runs of the adc deck:
697 s against 1436 s, 98,600 against 193,400 Newton iterations), but the comparator then decided a 53 mV
input the wrong way at the seventh decision: a 0.5 ns step straddled the CLKC edge, and every later code
of that conversion was wrong. Rejected. xtrtol = 2 and 3, and reltol = 2e-3, cut the iterations over the
first 230 ns by 18, 24 and 20 % (scratch runs), too little to matter and each a new risk at the decisions,
so none was kept. A sine-shaped clock source, which sets no breakpoints, changed nothing (+3 %).

**Attempt 2, one switch decode for both capacitors of a bit.** The N capacitor of each bit takes HI and LO
swapped, so its gates equal the P capacitor's with VREFP and VREFN exchanged. One decode now drives both
(sar_dacsw), which takes the converter from 1260 to 988 transistors. The tt run needed the same 193,600
iterations, and its load time fell from 1252 to 904 s (scratch runs, 1036 s in all against 1436 s). The
decision voltages agreed with the old deck's within 146 uV below 10 mV and within 1.2 % above, and the
codes were the same. Kept. With the extracted array the tt run took 18.8 CPU-minutes under the same load
(`signoff sim ... adc --corner tt --at range_high=1`).

**Attempt 3, fewer device evaluations elsewhere.** Each Newton iteration costs about 4.7 ms at 988
transistors, and a record needs about 50,000 time points and 194,000 iterations at trtol = 1. Reaching 6
CPU-minutes would need about 390 transistors in the whole deck, while the references, comparator, delay,
samplers, ladder and kit buffers alone hold about 400. A reading of the changed plan came to the same
count. The budget is therefore out of reach for a transistor-level deck of this converter, and the whole
CI run is kept within its 150 CPU-minutes by the other benches instead (benches/README.md).

**Attempt 4, a lean level shifter.** The 3.3 V level shifter of each reference switch was cut to 12
transistors (a cross-coupled pair with its pull-downs and an output inverter), which takes the converter
from 988 to about 860 transistors. The extracted adc run at ff_hot, low range (`signoff sim
signoff/arorangesar.toml adc --corner ff_hot --at range_high=0`, xmu 0.45) gave code_error 1 LSB,
ref_settle 0.2565 LSB and 3.843 mW against 0.253 LSB and 1 LSB with the old shifter, but took 28.5
CPU-minutes, no faster. The sampler bench's hold-state operating point, which draws 254 uA of test
current through the reference switches, then failed to converge at slow_cold and slow_mos_fast_passives,
high range (gmin and source stepping failed, NaN at VREFP), where the old shifter converges in the same
scratch deck. Rejected; the old level shifter stays.

**Attempt 5, trtol 3 under gear.** The move to gear (above) brought each adc run of CI to 23.8 to 24.8
CPU-minutes and the whole .ci/run to 185.6 CPU-minutes (user and sys of `time bash .ci/run` on a clean clone,
8 cores, with four other runs beside it at first), over its 150. ngspice forces trtol to 1 for the whole
circuit because the SAR logic is an XSPICE device, and Attempt 1 showed that 7 is unsafe at the decisions.
`set xtrtol=2` and 3 under gear took the first 230 ns at tt from 170 to 132 and 120 CPU-seconds (scratch
runs of the adc deck, extracted array, high range). Against trtol 1, the decision voltages moved by at most
89 and 172 uV below 10 mV and 0.47 and 0.67 % above, and the CLKC edges by 43 and 88 ps. Every decision
kept its sign but one, the LSB decision of the first conversion, where the residue was 2 uV under trtol 1,
24 and 40 uV under 2 and 3, and between 2 and 34 uV under the three trapezoidal and gear settings
before. With trtol 3 the whole CI run (`time bash .ci/run`, clean clone) then stopped two of the six adc runs
with "timestep too small": ss_cold, high range, at 1.257 us (node vinn) and ff_hot, low range, at 1.414 us
(node vinp). Rejected and reverted; a deck that converges only where it was tried is the defect that this
landing mends.

**Attempt 6, trtol 2 under gear, and the sampler bench at reltol 1e-3.** trtol 2 took 22 % off the first
230 ns (above), with smaller moves of the decisions than trtol 3. Before it was kept, the adc deck with trtol
2 ran all six sign-off runs, the eight crossing runs and both 24-sample records (`signoff sim
signoff/arorangesar.toml adc`, `signoff sim benches/crossings.toml adc` and `make adc-long`, from a scratch
checkout on 2026-12-25, the crossings from the project's checkout): every run ended, and every row was met. The six sign-off runs gave code error
at most 1 LSB, no missed EOC, ref_settle at most 0.242 LSB (ff_hot, low range) and 3.456 mW at tt; the eight
crossing runs code error 1 LSB and ref_settle at most 0.239 LSB (fast_mos_slow_passives, low range; doc/corners.md);
the two 24-sample records code error 1 LSB and ref_settle 0.017 and 0.278 LSB (benches/README.md). Each run took
about 18.5 to 20 CPU-minutes in the sign-off runs, against 24 with trtol 1. Kept. The sampler bench moved to reltol = 1e-3, which halved its tt run
(benches/README.md). The whole .ci/run with both then took 178.8 CPU-minutes
(user and sys of `time bash .ci/run`, clean clone, 25.6 minutes on 8 cores with nothing else running), of
which the six adc runs took 139.8 (23.3 each, six side by side), the trim bench 15.3 and the sampler bench
9.0: still over its 150.

**Attempt 7, step-control options, a shorter run and two runs at a time.** Scratch runs of the first 230 ns
of the adc deck at tt, high range (extracted array, 2026-12-25) counted 27,254 Newton iterations and 6,890
time points, 2,052 of them rejected. itl4 = 20 and 50 left every count as it was, so the rejections come
from the truncation error and not from Newton failing. abstol = 1e-10 changed the iterations by less than
1 %. chgtol = 1e-13 took 43 % of the iterations off but moved the decision voltages by up to 0.5 mV and the
CLKC edges by 297 ps, and flipped one decision, and abstol and chgtol together stopped the run at 22.9 ns
("timestep too small, trouble with node vinp"); none was kept. Then two changes that leave the integration
settings as they were. The record now starts with the first conversion after reset instead of
dropping it, and the run stops at 1.70 us, two clocks after the record's last word, instead of 1.82 us,
which takes 6.6 % off every run. Judged that way, the six adc runs of the CI run above and the eight crossing
runs met every row (code error at most 1 LSB, ref_settle at most 0.242 LSB; doc/corners.md). And the test
command ran signoff two runs at a time (`-j 2`), the cores of a CI machine, because the same 230 ns took 136
and 141 CPU-seconds with two runs side by side and 158 to 168 with six. The whole .ci/run with the shorter record and two runs at a time then took
170.4 CPU-minutes and 85 minutes (clean clone, 8 cores, nothing else running): the six adc runs 134.3 (21.3
to 24.0 each), the trim bench 14.8 and the sampler bench 8.0. Per simulated microsecond the adc runs cost
as much as with every core busy (benches/README.md), so signoff uses every core again. With every core,
the whole .ci/run took 155.7 CPU-minutes and 22.0 minutes (adc 118.9, 19.8 each; trim 14.1; sampler 9.8), still over its 150. The trim search then moved
to Gray order, which gave every run the same figures with a third of the CPU (benches/README.md), and the
whole .ci/run took 134.3 CPU-minutes and 20.5 minutes (clean clone, 8 cores, nothing else running), within
its 150. A whole-converter run still takes 17.6 to 19.5 CPU-minutes against the 6 of the budget, which stays
out of reach (signoff/pending, adc_cpu_budget).

**The whole CI run with the agree bench.** The agree bench runs the adc bench's record on transistors at
each corner, three more whole-converter runs beside the adc bench's six, as the specification asks. The
whole .ci/run of this landing (clean clone, empty HOME, 8 cores, nothing else running) then took 246.7
CPU-minutes and 50.2 minutes, and 243.2 and 48.4 on its last code, against its 150: the nine whole-converter runs took 20.2 to 24.3 CPU-minutes
each, 204 in all (benches/README.md). The attempts above on the run itself are the attempts on this figure
too. With nine such runs the budget needs each at or under about 12 CPU-minutes, which Attempt 3 shows a
transistor-level deck of this converter cannot reach, so the whole run stays over its budget
(signoff/pending, ci_cpu_budget).

Three more attempts went at the whole run's figure once the agree bench was in. Each was measured on the
first 230 ns of the adc deck at tt, high range, extracted array (scratch runs of 2026-12-25, one thread each,
with up to eight other runs on the machine), against the deck as it stands, which took 148 CPU-seconds and
27,682 Newton iterations there.

**Attempt 8, where the CPU goes.** A profile of the first 60 ns (`perf record` on the scratch deck) put 62 %
of the CPU in the PSP model's evaluation and load, 15 % in the maths library that the model calls (pow, log,
exp), 18 % in ngspice itself (matrix, integration, bookkeeping) and 0.03 % in the SAR logic. The cost of a run
is the number of PSP evaluations, the transistor count times the Newton iterations, as Attempt 3 assumed.

**Attempt 9, trtol 7 with the step held to 50 ps.** Attempt 1 failed because a 0.5 ns step straddled a CLKC
edge. With tmax = 50 ps under trtol 7 the same 230 ns took 125 CPU-seconds (16 % less) and 22,534
iterations, but the decision on a residue of -2.7 mV came out at +3.0 mV, a flipped bit. Rejected.

**Attempt 10, the level shifters' share.** In a scratch copy the 16 level shifters (320 of the 988
transistors) were replaced by behavioural sources, an ideal stand-in that the product never uses, to bound
what any leaner shifter could save. The 230 ns took 92 CPU-seconds (38 % less) and 25,747 iterations. At
that rate the nine whole-converter runs of the CI run would take about 127 CPU-minutes and the whole run
about 165, still over its 150, so no redesign of the level shifters alone can meet the budget, and the
attempts above leave no option of the integration that does. The whole run stays over its budget. Its best
figure, 217.1 CPU-minutes, comes from the CI run of this landing's last code (benches/README.md), with the
faster DAC path and the stress bench in (signoff/pending, ci_cpu_budget).
