# Benches

Most benches are plain ngspice decks that `signoff` runs at each corner. The adc bench, the trim search and
the model are command benches, which compose their own decks from signoff's header and netlist. Each prints its figures as `name = value`. The rows that hold them are in
signoff/arorangesar.limits.toml and signoff/arorangesar.toml.

| Bench | Configuration | Kind | Circuit | Main figures |
|---|---|---|---|---|
| adc | arorangesar | command, benches/adc.py: the model's short block runs, the deck benches/adc.sp (through benches/converter_fixture.inc) judged by scripts/adc_post.py, then the model with noise off on the same record | whole converter, extracted array, SAR logic in d_cosim; 16 samples of 1.875 MHz at 87 % FS | code_error_lsb, eoc_missed, ref_settle_lsb, power_mw, fs_fit_v, vfs_v, aperture_ns, code_diff_lsb, the codes of both |
| adc | crossings | deck benches/adc.sp, post script scripts/adc_post.py | the same converter and record | the same figures without the model's |
| adc_long, small, nyquist, overrange, duty45 | records (`make records`) | decks benches/adc_long.sp, adc_small.sp, adc_nyquist.sp, adc_overrange.sp, adc_duty45.sp, the same fixture and post script | the same converter; five inputs, one of them at 108 % FS and one with a 45 % clock duty (Records below) | the same figures, with clipped_samples, code_wraps and clock_duty_pct |
| sampler | arorangesar, crossings | deck | sar_sampling_network (level shifters, switches, sampler), extracted array, loaded by sar_comparator, driven with the routed logic's output ramps | track_error_lsb, ronc_*_ns, lvlshift_ns, sample_order_ns |
| comparator_noise | arorangesar, crossings | deck | sar_comparator, .noise at the integration-phase bias | noise_uv_rms (an estimate from .noise) |
| comparator_offset | arorangesar, crossings | deck, 20 fixed-seed mismatch samples | sar_comparator clocked through the kit buffer and sar_delay, held input found by bisection | offset_mv (sigma over the samples), resolution_mv |
| loops | arorangesar, crossings | deck | bias, ladder and the three followers on the extracted DAC load | phase_margin_deg, erramp_gain_db, rout_*_ohm |
| startup | arorangesar, crossings | deck | bias, ladder and followers, supplies ramped in 1 us | settle_us, lv_peak_v |
| trim | arorangesar, crossings | command, benches/trim.py, 20 fixed-seed samples | bias, ladder and followers | vfs_error_pct, trim_code, vref_ua |
| stress | arorangesar | deck benches/stress.sp (saves benches/stress_saves.inc), post script scripts/stress_post.py | whole macro, two conversions after reset at +45 % and -45 % of full scale (MSB decided each way), references settled from the operating point, 230 ns | overshoot_v (max over sg13_hv devices and time of max(\|VGS\|, \|VGD\|) - VDDH), gate_max_v, vgs_max_v, vgd_max_v, vgb_max_v, junction_forward_v (every MOS), junction_forward_lv_v, junction_forward_hv_v, with the worst devices by name |
| delay | arorangesar, crossings | deck | clock buffer, sar_delay, comparator and latch | td_ns, decision_ns |
| model | arorangesar | command, benches/model.py with scripts/model_blocks.py, scripts/spectrum.py | block runs at the corner (benches/model_capacitances.sp on the extracted array, comparator_offset.sp, comparator_noise.sp, model_references.sp on the whole macro for one conversion), then model/arorangesar_model.sv in Icarus (benches/model_tb.sv) on 1024 samples of 302.734375 kHz at -0.5 dBFS | enob_bits, sfdr_db, sinad_db and every parameter |
| logic | arorangesar | command, benches/logic.py, no corners | benches/logic_tb.sv (SAR logic inside the model, ideal converter of benches/logic_model.params), benches/reset_tb.sv (the logic alone), benches/logic_dual_tb.sv (dual logic against two copies of the model, different inputs on A and B) and benches/reset_dual_tb.sv (RST_N released at 14 phases of the clock) in Icarus; the two self-checking benches share their tallies, ideal code, seeded inputs and still-watch from benches/logic_tb_common.svh | failures, checks, reset_unknown_outputs, reset_checks, dual_failures, dual_checks, dual_reset_unknown_outputs, dual_reset_failures, dual_reset_checks, dual_reset_phases |
| flow | arorangesar | command, benches/flow.py, no corners | reads the reports that `make flow` (scripts/flow.sh) writes under build/flow | setup_slack_ns, hold_slack_ns, route_violations, dac_clock_to_output_ns |
| flow_dual | arorangesar | command, benches/flow.py --dual, no corners | reads the reports of the dual logic's run of the same script under build/flow_dual | dual_setup_slack_ns, dual_hold_slack_ns, dual_route_violations, dual_dac_clock_to_output_ns |
| dual | arorangesar (tt, high range, and ff_hot, low range), dual (`benches/dual.toml`) | deck benches/dual.sp (through benches/dual_fixture.inc), post script scripts/dual_post.py | arorangesar_dual: both channels, extracted arrays, dual SAR logic in d_cosim; 3 samples a channel of 1.875 MHz at 87 % FS, channel B in quadrature | dual_ref_settle_lsb, dual_eoc_missed, dual_power_mw, dual_sample_skew_ps, each channel's code_error and ref_settle |
| dual_records, dual_overrange | dual (`make dual`) | decks benches/dual_records.sp, dual_overrange.sp, the same fixture and post script | the same macro; 8 samples a channel in quadrature at 90 % FS, and channel A at 110 % FS beside channel B at 87 % | the same figures, with clipped samples and wraps per channel |
| weights | sar_capdac, crossings | deck benches/weights.sp (.ac), post script scripts/weights_post.py, 20 fixed-seed samples | extracted sar_capdac alone, capacitance only | dnl_lsb, cpar_p_ff, cpar_n_ff, cpar_diff_pct, per-bit weights |

The configurations are signoff/arorangesar.toml and signoff/sar_capdac.toml (both run whole in CI),
benches/records.toml (`make records`), benches/crossings.toml (`make crossings`, doc/corners.md) and
benches/dual.toml (`make dual`). The last three are never run in CI.

## CI budget

Each whole `bash .ci/run` measured on a clean clone with an empty HOME, on 8 cores (wall time and user and sys
CPU of `/usr/bin/time`), newest first:

| Run | Code | Wall (min) | CPU-minutes | One adc run, ngspice (CPU-min) | Dual runs | Result |
|---|---|---|---|---|---|---|
| 2026-12-26, 17:15 | this landing (comparator noise labels, documents only), the same deck | 52.3 | 357.6 | 37.3 to 42.7 | started at 23 min, 17.3 and 18.8 min wall each, one thread | capdac PASS, arorangesar OPEN (gate_overshoot) |
| 2026-12-26, 08:10 | the landing before, Sparse, the dual macro in | 38.5 | 262.4 | 28.2 to 31.0 | started at 16 min, about 14 and 15 CPU-min | capdac PASS, arorangesar OPEN (gate_overshoot) |
| 2026-12-26, earlier | the same deck, dual rows below the own benches | 55.1 | 330.6 | 35.5 to 39.1 | started at 26 min, 16 to 21 CPU-min | capdac PASS, arorangesar OPEN (gate_overshoot) |
| 2026-12-26 | the logic's split, KLU | not recorded | not recorded | 29.6 to 32.9 | not recorded | FAIL: adc run at ff_hot, low range, stopped at 1.291 us |
| 2026-12-25 | the last landing (agreement in the adc bench) | 29.6 | 190.6 | 22.1 to 24.8 | none | capdac PASS, arorangesar OPEN (gate_overshoot) |
| 2026-12-25 | the landing before (agree bench) | 45.5 | 217.1 | 17.9 to 20.2 | none | capdac PASS, arorangesar OPEN (gate_overshoot); another run beside it |

The limits are 30 minutes and 150 CPU-minutes (signoff/pending, ci_cpu_budget).

The whole `bash .ci/run` on a clean clone of this landing's code, with an empty HOME, on 8 cores (2026-12-26,
17:15 to 18:07 UTC), took 52.3 minutes and 357.6 CPU-minutes (user 21,311 s and sys 142 s from
`/usr/bin/time -v`), over its aims of 30 minutes and 150 CPU-minutes (signoff/pending, ci_cpu_budget).
sar_capdac ended SIGNOFF PASS and arorangesar SIGNOFF OPEN, its only failing row gate_overshoot. Nothing else
ran on the machine but short reads of the log and the process list. This landing changed documents only, and
every row's worst figure and range in signoff's report agreed, to its printed digits, with the README's
Results table from the run before. The six adc runs started 4.3 minutes in and took 37.3 to 42.7 CPU-minutes
each in ngspice (cpu_adc_deck_s: 42.5 and 40.3 at tt, 38.8 and 37.3 at ss_cold, 42.7 and 41.4 at ff_hot, high
and low range), and ended 42 to 47.6 minutes in. signoff started the two dual runs 23.4 minutes in, and they
ran for 17.3 and 18.8 minutes of wall time, each on one thread (tt and ff_hot, from their files' times) and
ended before the adc runs. The whole run took 36 % more CPU than the run before, on the same deck and day, so
the difference lies outside the deck; the machine's speed between the two runs was not measured. On 2 cores
this run would take about 179 minutes, beyond the 120 at which CI stops.

The run of the landing before, on a clean clone of its last code, with an empty HOME, on 8 cores
(2026-12-26, 08:10 to 08:48 UTC), took 38.5 minutes and 262.4 CPU-minutes (user 15,634 s and sys 109 s
from `/usr/bin/time -v`), over its aims of 30 minutes and 150 CPU-minutes (signoff/pending, ci_cpu_budget).
sar_capdac ended SIGNOFF PASS and arorangesar SIGNOFF OPEN, its only failing row gate_overshoot. Nothing
else ran on the machine but a scratch poller, not part of the project, that listed the ngspice processes
every 30 s. Every row's figure was the same as in the CI run before it on the same deck (below). The six adc
runs started 3.5 minutes in and took 28.2 to 31.0 CPU-minutes each in ngspice (cpu_adc_deck_s: 30.1 and
30.3 at tt, 28.2 and 28.7 at ss_cold, 31.0 and 30.7 at ff_hot, high and low range), and ended about 34
minutes in. signoff started the two dual runs 16.4 minutes in, after the benches of the locked rows, and
they took about 14 and 15 CPU-minutes (tt and ff_hot, read from the process list) and ended before the adc
runs. The run before, on the same deck, took 55.1 minutes and 330.6 CPU-minutes, with 35.5 to 39.1
CPU-minutes an adc run and the dual runs started 26 minutes in, behind the benches of every own row then
above theirs. The deck and every figure were the same in both runs, so the adc runs' fifth less CPU lies
outside the deck; the machine's speed varies from day to day (the same 230 ns scratch deck took 252
CPU-seconds on 2026-12-26 and 148 on 2026-12-25), but it was not measured between these two runs. On 2 cores the
whole run would take about 131 minutes, beyond the 120 at which CI stops. Each adc run, at up to 31
CPU-minutes, is over the 23 that a single run of CI should take (signoff/pending, adc_cpu_budget).

The figures below are those of the last landing's CI run.

The whole `bash .ci/run` on a clean clone of this landing's code, with an empty HOME, on 8 cores
(2026-12-25), took 29.6 minutes and 190.6 CPU-minutes (user and sys from `/usr/bin/time`), over its 150
(signoff/pending, ci_cpu_budget). sar_capdac ended SIGNOFF PASS and arorangesar SIGNOFF OPEN, its only failing
row gate_overshoot, which stands in signoff/pending. Nothing else ran on the machine. The six adc runs
started first and took 22.1 to 24.8 CPU-minutes each in ngspice (cpu_adc_deck_s of the adc bench), 11 to 14
CPU-seconds of block runs and under a second of model each, about 140 CPU-minutes in all. Against the run
before this landing (217.1 CPU-minutes), the three agree runs are gone and each whole-converter run costs
about a fifth more, because the decks keep trtol 1 (doc/failures.md, the timestep stop). A run of the same
code before the model's clock-edge fix (doc/failures.md) took 29.4 minutes and 172.9 CPU-minutes with three
record runs beside it for its first 15 minutes, and ended SIGNOFF FAIL.

No poller ran in this landing's CI run, so the table below, per bench, is the one of the run before this
landing (45.5 minutes, 217.1 CPU-minutes, nine whole-converter runs). There, the whole `bash .ci/run` on a clean clone of that landing's last code, with an empty HOME, on 8 cores
(2026-12-25), took 45.5 minutes and 217.1 CPU-minutes (user and sys from `/usr/bin/time`), over its 150
(signoff/pending, ci_cpu_budget). For 37 of its 45 minutes one more ngspice run, of `make adc-long` and then
of a scratch deck, ran beside it on the same machine. sar_capdac ended SIGNOFF PASS and arorangesar SIGNOFF
OPEN, its only failing row gate_overshoot, which stands in signoff/pending. The CPU of each bench comes from a
scratch poller, not part of the project, that read the CPU time of every process under the clone from /proc
every 2 s; runs shorter than that (most trim, weights and Icarus runs) fall into the remainder row.

| Configuration | Bench | Processes seen | CPU-minutes |
|---|---|---|---|
| arorangesar | adc | 6 | 113.2 |
| arorangesar | agree | 15 | 61.1 |
| arorangesar | stress | 3 | 7.5 |
| arorangesar | sampler | 6 | 6.8 |
| arorangesar | model | 25 | 5.9 |
| arorangesar | trim | 120 | 3.5 |
| arorangesar | fault ladder_centre_length: model | 13 | 3.0 |
| arorangesar | comparator_offset | 60 | 2.8 |
| arorangesar | startup | 6 | 1.6 |
| arorangesar | loops | 6 | 1.1 |
| arorangesar | fault follower_gate_cap: loops | 6 | 1.1 |
| arorangesar | delay | 3 | 0.3 |
| arorangesar | comparator_noise | 3 | 0.2 |
| arorangesar | logic, and its fault sar_logic_inverted_lo | 1 | 0.0 |
| sar_capdac | weights, and its fault capdac_central_cover | 10 | 0.0 |
| | the SAR logic's OpenROAD flow (`make flow`) | 44 | 0.5 |
| | build, lint, unit tests, own rules, DRC, LVS, extraction and signoff itself | 197 | 1.5 |
| | not seen by the poller (processes shorter than its 2 s period) | | 6.8 |
| | **whole .ci/run (user and sys)** | | **217.1** |

The six adc runs took 17.9 to 20.2 CPU-minutes each (tt 18.5 and 18.3, ss_cold 17.9 and 18.1, ff_hot 20.2
and 20.2, high and low range), and the three transistor runs of the agree bench 18.7 to 21.0, with about
0.7 CPU-minutes of block runs beside each. Each model run took about 0.7 CPU-minutes, most of it in its
one-conversion run of the macro, and each stress run 2.5.

The two CI runs of the landing before, on the circuit before this landing's faster DAC path and without
cshunt, took 243.2 and 246.7 CPU-minutes, with 20.2 to 24.3 CPU-minutes a whole-converter run. How much of
the difference comes from the circuit and how much from the machine was not measured apart. The speed of a
run of the same deck moves by 10 to 20 % from one CI run to the next on this machine (the runs recorded in
doc/failures.md). Nine whole-converter runs of the fastest seen here, 17.9 CPU-minutes, already take 161
CPU-minutes, more than the 150, so the budget cannot be met while one whole-converter run takes more than about 12
(adc_cpu_budget, ci_cpu_budget, doc/failures.md).

## Whole-converter run time

The adc deck holds 988 PSP transistors and the extracted array, which makes it by far the longest run. The
specification's budget of 6 CPU-minutes a run is out of reach (signoff/pending, adc_cpu_budget): seven
recorded attempts in doc/failures.md show why, and the CI run above gives the figures. The bench allows 90
minutes a run.

The deck integrates with gear at reltol = 1e-3 instead of the project's
gear at 1e-4, with the Sparse 1.3 solver and rshunt = 1e12 (KLU until 2026-12-26, below). Until an earlier landing it used the trapezoidal rule at
reltol = 1e-3, which needed 2.3 times less CPU than gear at 1e-4 for the same result: over the first 230 ns
at tt (two conversions, 20 comparator decisions), the differential top-plate voltage at each decision
agreed between the two within 6 uV wherever it was below 10 mV, and within 0.2 % of its value above that
(scratch runs of the adc deck on the schematic, 294 s against 675 s). The trapezoidal rule does not damp
modes much faster than its step, and even damped by xmu = 0.45 it stopped two runs of the extracted
converter with "timestep too small" (doc/failures.md), so the deck moved to gear at the same reltol. These settings live in benches/converter_options.inc, which the adc, stress and model decks of the
whole macro include.

Three scratch runs of the adc deck compare the settings (2026-12-25, extracted array, tt, high range,
first 230 ns, one thread each, beside other runs): gear at 1e-3, the trapezoidal rule damped by xmu = 0.45,
and the undamped rule. All three took the same decision at all 27 rising edges of the comparator clock
(two conversions and the reset before them). Against the undamped run, the differential top-plate voltage
of the gear run agreed within 34 uV at the 19 edges where it was below 10 mV and within 0.25 %
of its value at the 8 edges above, and the damped run's within 37 uV and 0.35 %. The edges themselves moved
by up to 38 ps (gear) and 56 ps (damped) of 8.33 ns, which is the timing error at reltol = 1e-3 on the
delay line's ramps. Gear took 170 CPU-seconds, the damped rule 152 and the undamped rule 147.

ngspice also tightens trtol from 7 to 1 for the whole circuit, because the SAR logic is an XSPICE device,
and the decks keep that 1. Until this landing they set xtrtol = 2, which took the same 230 ns under gear
from 170 to 132 CPU-seconds (22 %), but with the logic's routed output ramps it stopped 6 of the first 12
record runs with "timestep too small" (doc/failures.md, Attempts 8 and 9 of the timestep stop). Against
trtol 1 the decision voltages moved by at most 89 uV below 10 mV and by 0.47 % above, and the CLKC
edges by at most 43 ps. Every decision kept its sign except the LSB decision of the first conversion, whose
residue lies within 40 uV of zero under every setting tried (2 uV under trtol 1, -24 uV under trtol 2).
trtol 3 (29 % off) stopped two CI runs with "timestep too small", and 7 decided a 53 mV input the wrong
way (doc/failures.md, Attempts 1, 5 and 6).

The converter decks also put 10 aF from every node to ground (cshunt = 1e-17). Two records, the crossing
fast_hot_low_supply in the high range and a tt record of the low range with 0.1 ns bridges, had stopped with
"timestep too small, cause unrecorded" as a comparator evaluation began, and both ran to their end with it,
but the 24-sample record at ss_cold then stopped the same way (doc/failures.md, signoff/pending). Over the first 230 ns at tt it took 27,715 Newton iterations against 27,682 and moved the
decision voltages by at most 52 uV and the CLKC edges by 11.5 ps (scratch runs, 2026-12-25).

The record of 16 conversions starts with the first conversion after reset, sampled at 45 ns, and the
seventeenth sample closes it at 1645 ns; the run stops at 1.70 us, two clocks after the record's last word.
Until this landing the first conversion was dropped and the run went to 1.82 us. Scratch runs of the first
230 ns at tt, high range, counted 27,254 Newton iterations and 6,890 time points, 2,052 of them rejected by
the truncation error; options that cut these further moved the decisions (doc/failures.md, Attempt 7).

Scratch runs of the same 230 ns took 136 and 141 CPU-seconds with two side by side and 158 to 168 with six
(2026-12-25), which suggested that running fewer at a time would save CPU. A whole .ci/run with signoff held
to two runs at a time (`-j 2`) did not bear this out: its six adc runs took 21.3 to 24.0 CPU-minutes for
1.70 us each, 790 CPU-seconds per simulated microsecond, against 768 in the run before it with every core
busy, and it took 85 minutes on 8 cores. `make test` therefore lets signoff use every core.

The default sparse solver made the ss_cold run ten times slower than tt. KLU needs rshunt to find the
operating point while the top plates float, and the 1 Tohm it puts on every node equals the gmin that
ngspice places across every junction. KLU against sparse on the same 230 ns agreed within 0.17 mV above
10 mV and within 11 uV below at tt, and within 12 uV at every decision at ss_cold, where sparse took 2410 s
and KLU 145 s (scratch runs on the schematic, trapezoidal rule).
With rshunt, cshunt, gear and the comparator clock held during tracking, that gap is gone: the first 120 ns
took 121 CPU-seconds on Sparse and 95 on KLU at ss_cold, and the first 230 ns 311 and 252 at tt, where
every decision agreed within 6.7 uV and 0.05 % (scratch runs of 2026-12-26, extracted array). The decks have
solved with Sparse since a CI run's adc deck stopped on KLU (doc/failures.md, Attempt 11 of the timestep
stop).

The sampler bench runs on the default sparse solver, because the comparator's SR latch sits at its balance
point in the operating point, where KLU failed to converge at tt and ff_hot. It took as long as KLU at
ss_cold (297 s against 282 s, scratch runs). It runs at reltol = 1e-3 in place of the project's 1e-4, which halved
the tt run, high range (82 CPU-seconds against 163, scratch runs of the sampler deck on 2026-12-25, beside
other runs). track_error moved from 0.3831 to 0.3824 LSB, the level-shifter and sampling-order delays by
2.5 and 1.5 ps, the top plates' common-mode shift from 8.27 to 8.05 mV, and every Ron·C figure by less than
0.001 %. Only tt was compared.

The trim bench's 120 runs (20 samples at three corners and two ranges) were the next largest item of the
budget, 14.1 CPU-minutes. Each run sweeps the trim word over its 16 codes at 27 C in one dc sweep. Stepped in
numeric order, Newton, started from the last code's solution, reached NaN at VREF at about every second code
(`set ngdebug`, scratch run of one sample at ss_cold, 8,449 iterations for 17 solutions), and each of those
points fell into gmin stepping; KLU, rshunt, abstol, vntol and itl2 changed the count by 15 % at most. Where
only one bit flipped, the step converged directly, so the sweep now steps through the codes in Gray order.
Every one of the 120 runs gave the same VFS at every code, the same chosen code, the same corner VFS and VREF
current as the numeric sweep of the CI run before, and the 120 runs took 5.9 CPU-minutes (`signoff sim
signoff/arorangesar.toml trim -j 8`, 2026-12-25).

## Model and agreement

The model bench makes four block runs at its corner before it runs the model. benches/model_capacitances.sp
drives each line of the extracted array at 1 V ac and reads the current into each top plate, which gives
every line's capacitance to both plates, each plate's whole capacitance and the coupling between the plates.
benches/comparator_offset.sp and benches/comparator_noise.sp are the decks of the offset and noise benches,
run here without mismatch, so the offset is the comparator's systematic one. benches/model_references.sp runs
the whole macro for one conversion of a dc input near code 235, with the supplies, clock, reset and
integration settings of the adc bench. It gives the clock's first edge, the aperture delay and t_d, VREFP,
VREFN and the mean of VCM before sampling, and the settling residue of VREFP - VREFN at the decision after
the MSB step. scripts/model_blocks.py writes these into model.params in the run folder, and the model reads
every one of them or stops.

The model (model/arorangesar_model.sv) holds the same rtl/sar_logic.sv, with rtl/sar_sequencer.sv and rtl/sar_register.sv. It samples both inputs at the
aperture delay after the edge that ends tracking, adds kT/C noise on each top plate, and finds the top-plate
voltages at every decision by charge conservation on the extracted capacitances. The references carry the
settling residue, scaled by the units of the bits that moved at the last edge, and the comparator decides
with its offset and a fresh Gaussian draw of the noise estimate. The top plates hold the extracted array
alone, without the comparator's input and the sampling switches, so the model passes about 0.91 of the
input to its comparator where the sampler bench measures 0.81 to 0.84, and its comparator offset and noise
count about 10 % less against the input than the circuit's. benches/model_tb.sv drives a sine from the
input common mode and writes the sampling instants and the DOUT words, and scripts/spectrum.py turns 1024 of
them into ENOB and SFDR. The model takes about 9 CPU-seconds in Icarus, and a model run about one CPU-minute
in all, most of it in the one-conversion run of the macro.

The agreement row comes from the adc bench, so that each corner and range runs the whole converter once.
At its corner the bench first makes the three short block runs (capacitances, offset and noise), so a
failing block stops it before the long deck. It then runs benches/adc.sp and judges it with
scripts/adc_post.py, exactly as the crossings' deck bench does, and adds the routed logic's power. The
whole-macro parameters come from the same record's saved waves, with the definitions of
model_references.sp: the clock's first edge, the aperture and t_d at the sixth clock edge (the first
conversion after reset), VREFP and VREFN at the first sampling instant, the mean of VCM (v(xadc.vcm), saved
for this) over the clock before it, and the residue of VREFP - VREFN at the decision after the MSB step of
the record's first conversion. With merged-capacitor switching the MSB step loads both references the same
way whatever the decision, so the sine's first sample serves as well as the dc input of the block run.
Last, the model runs with noise off on the same sine, clock and reset, and the bench prints both codes of
every sample, the largest difference (code_diff_lsb), the model's parameters with the prefix `model_`, and
the CPU time of each step. The transistor run stays in the run folder's transistor/ and the model's in
model/.

`signoff sim signoff/arorangesar.toml adc --corner tt --at range_high=1` (2026-12-25, schematic blocks with
the extracted array, the routed logic's delays and power, beside other runs on the machine) met every row:
code error 1 LSB, no missed EOC, ref_settle 0.0315 LSB, power 3.677 mW and code_diff_lsb 1 (samples 5, 8
and 13 differ by one code). The sampling instants of model and transistors agreed within 23 ps. The
parameters taken from the record lay within 7.4 ps (aperture), 2.7 ps (t_d), 6 uV (VREFP and VREFN) and
10 uV (VCM) of those of model_references.sp in the model bench's run at tt that day, and the residue was
0.0295 mV against 0.029 mV. The run took 22.5 CPU-minutes, 22.3 of them in the adc deck's ngspice run,
9.3 CPU-seconds in the block runs and 0.3 in the model.

## Records

`make records` runs five records of the whole converter from benches/records.toml, each at ss_cold and ff_hot
in both ranges, 20 runs in all. They are too long for CI. Every record goes through the adc bench's fixture
(benches/converter_fixture.inc), its integration settings (benches/converter_options.inc) and its post
script, on the extracted array, and starts with the first conversion after reset as the adc bench does.

| Bench | Deck | Input | Conversions, stop | What it adds to the adc bench |
|---|---|---|---|---|
| adc_long | adc_long.sp | 3.046875 MHz, 95 % FS, 1.1 rad | 24, 2.50 us | a longer record near full scale |
| small | adc_small.sp | 546.875 kHz, 35 % FS, 2.2 rad | 16, 1.70 us | codes 83 to 170 only, close to mid-scale |
| nyquist | adc_nyquist.sp | 4.765625 MHz, 90 % FS, 0.6 rad | 16, 1.70 us | input steps of up to 230 LSB from one sample to the next |
| overrange | adc_overrange.sp | 1.640625 MHz, 108 % FS, 4.5 rad | 16, 1.70 us | 6 samples 5 to 10 LSB beyond the range, 3 at each rail |
| duty45 | adc_duty45.sp | 2.265625 MHz, 92 % FS, 4.0 rad | 16, 1.70 us | a 45 % clock duty, the shortest high time that the datasheet allows |

Every frequency is an odd multiple of fs/128 (7, 21, 29, 39 and 61), so no two samples of a record fall at
the same phase of the sine. Each record has the adc bench's rows at both ranges: code error at most 2 LSB,
no missed EOC and ref_settle at most 0.5 LSB, named after the record (long_code_error, small_eoc_missed,
and so on). The overrange record adds overrange_wraps, which holds the number of wrapped codes at 0.

For a record beyond full scale, scripts/adc_post.py clips the ideal code at 0 and 255. Only the samples whose
ideal code lies inside the range enter the gain and offset fit, and a sample beyond the range is judged
against the code of its rail, so a clipped code that misses its rail adds to the code error. The script prints
clipped_samples and code_wraps, the number of codes that lie in the lowest quarter of the range while their
ideal code lies in the highest quarter, or the other way round. A wrapped code also gives a code error of
about 255 LSB. When no sample is clipped, every sample enters the fit as in the adc bench. The script also
prints clock_duty_pct, the mean high time of CLK over the record, which shows whether the duty45 record ran
at 45 %.

The clock duty is the fixture's parameter clock_duty (0.5 unless a deck sets it), which sets the high time of
the clock source ahead of the kit buffer. adc_duty45.sp sets it after including the fixture, because ngspice
keeps the last definition of a parameter.

signoff launches all 20 runs even when one misses, and the target fails after. RECORDS_JOBS sets the cores
(8 by default) and RECORDS_OUT the folder (build/records):

    make records RECORDS_JOBS=4 RECORDS_OUT=build/records_4

`make records` ran again on 2026-12-26 with the deck of this landing, which solves with Sparse 1.3 in place of
KLU (doc/failures.md, Attempt 11 of the timestep stop), schematic blocks with the extracted array. Its 20 runs
were started one by one with the target's own command for one record, corner and range (`signoff sim
benches/records.toml <record> --corner <corner> --at range_high=<0 or 1>`), eight at a time on 8 cores
beside the 7 runs of `make dual`, the longest first. Pairs are high range / low range. The last column is
each run's CPU time (user and sys of the signoff process and its children) in minutes.
19 of the 20 runs ran to their end and met every row. The small record at ff_hot, high range, the same
record that stopped on KLU, stopped at 1.05801 us with "timestep too small, cause unrecorded" and a step of
1.25e-21 s, and has no figures (signoff/pending, converter_timestep_stop).

| Record | Corner | code_error (LSB) | eoc_missed | ref_settle (LSB) | clipped, wraps | clock_duty_pct | CPU-minutes |
|---|---|---|---|---|---|---|---|
| adc_long | ss_cold | 1 / 1 | 0 / 0 | 0.018 / 0.018 | 0, 0 / 0, 0 | 49.9 / 49.9 | 55.0 / 54.0 |
| adc_long | ff_hot | 1 / 1 | 0 / 0 | 0.028 / 0.030 | 0, 0 / 0, 0 | 49.8 / 49.8 | 64.0 / 64.3 |
| small | ss_cold | 0 / 0 | 0 / 0 | 0.024 / 0.021 | 0, 0 / 0, 0 | 49.9 / 49.9 | 34.1 / 32.9 |
| small | ff_hot | stop at 1.058 us / 0 | stop / 0 | stop / 0.028 | stop / 0, 0 | stop / 49.8 | 22.6 / 35.0 |
| nyquist | ss_cold | 2 / 2 | 0 / 0 | 0.018 / 0.017 | 0, 0 / 0, 0 | 49.9 / 49.9 | 33.3 / 36.4 |
| nyquist | ff_hot | 1 / 2 | 0 / 0 | 0.028 / 0.029 | 0, 0 / 0, 0 | 49.8 / 49.8 | 38.2 / 36.7 |
| overrange | ss_cold | 1 / 1 | 0 / 0 | 0.017 / 0.018 | 6, 0 / 6, 0 | 49.9 / 49.9 | 32.7 / 32.9 |
| overrange | ff_hot | 1 / 1 | 0 / 0 | 0.029 / 0.029 | 6, 0 / 6, 0 | 49.8 / 49.8 | 37.0 / 36.4 |
| duty45 | ss_cold | 1 / 1 | 0 / 0 | 0.017 / 0.018 | 0, 0 / 0, 0 | 44.9 / 44.9 | 28.9 / 31.7 |
| duty45 | ff_hot | 1 / 1 | 0 / 0 | 0.026 / 0.026 | 0, 0 / 0, 0 | 44.8 / 44.8 | 29.5 / 29.2 |

The nyquist record's code error reached its limit of 2 LSB at ss_cold in both ranges and at ff_hot, low range
(1 LSB on KLU below). The change of solver moved the decision voltages by up to 6.7 uV over the first 230 ns
at tt (doc/failures.md, Attempt 10), enough to move a code whose sample lies near a code edge; which samples
moved was not traced. The aperture delay was 1.42 to 1.44 ns at ss_cold and 0.886 to
0.889 ns at ff_hot in every record, and the power 3.260 to 3.265 mW at ss_cold and 4.136 to 4.141 mW at ff_hot.

The run before it, with KLU, on 2026-12-25 (the comparator clock held during tracking, the latch started
decided, trtol 1; `make records RECORDS_JOBS=8`, schematic blocks with the extracted array), is kept below.
Its last column is the wall time of each run in minutes with eight runs side by side on 8 cores, up to four
development runs and, for the last three, a run of the whole CI beside them, so it is close to the run's CPU
time. The whole target took 85 minutes and 558 CPU-minutes (user and sys of `time make records`). 19 of the
20 runs ran to their end and met every row. The small record at ff_hot, high range, stopped at 49.72 ns with
"timestep too small, cause unrecorded" and has no figures.

| Record | Corner | code_error (LSB) | eoc_missed | ref_settle (LSB) | clipped, wraps | clock_duty_pct | Minutes |
|---|---|---|---|---|---|---|---|
| adc_long | ss_cold | 1 / 1 | 0 / 0 | 0.018 / 0.018 | 0, 0 / 0, 0 | 49.9 / 49.9 | 40 / 39 |
| adc_long | ff_hot | 1 / 1 | 0 / 0 | 0.028 / 0.027 | 0, 0 / 0, 0 | 49.8 / 49.8 | 45 / 44 |
| small | ss_cold | 0 / 0 | 0 / 0 | 0.023 / 0.020 | 0, 0 / 0, 0 | 49.9 / 49.9 | 27 / 27 |
| small | ff_hot | stop / 0 | stop / 0 | stop / 0.030 | stop, stop / 0, 0 | stop / 49.8 | 1 / 30 |
| nyquist | ss_cold | 1 / 1 | 0 / 0 | 0.018 / 0.017 | 0, 0 / 0, 0 | 49.9 / 49.9 | 30 / 27 |
| nyquist | ff_hot | 2 / 1 | 0 / 0 | 0.026 / 0.026 | 0, 0 / 0, 0 | 49.8 / 49.8 | 33 / 33 |
| overrange | ss_cold | 1 / 1 | 0 / 0 | 0.018 / 0.018 | 6, 0 / 6, 0 | 49.9 / 49.9 | 28 / 30 |
| overrange | ff_hot | 1 / 1 | 0 / 0 | 0.028 / 0.028 | 6, 0 / 6, 0 | 49.8 / 49.8 | 29 / 29 |
| duty45 | ss_cold | 1 / 1 | 0 / 0 | 0.018 / 0.017 | 0, 0 / 0, 0 | 44.9 / 44.9 | 25 / 26 |
| duty45 | ff_hot | 1 / 1 | 0 / 0 | 0.026 / 0.026 | 0, 0 / 0, 0 | 44.8 / 44.8 | 24 / 24 |

The KLU stop came as CLK's falling edge ran through the delay line: the second ramp (S2) was at 0.61 V and
rising, its first restoring stage was switching, and CLKC was about to fall, with no junction forward-biased
by more than 0.07 V and no XSPICE input near its threshold (a scratch run of that record to 60 ns with
every node saved stops at the same 49.7194 ns in one CPU-minute, doc/failures.md).
The same record with Sparse in place of KLU ran to its end in a scratch run (code error 0 LSB, ref_settle
0.027 LSB, 35.2 CPU-minutes, 2026-12-26), before the logic's split moved the routed delays and ramps; in the
records above, on this landing's deck, Sparse stopped it at 1.058 us instead. So on either solver the same
record, corner and range stops, at a time that moves with the solver and the deck, and the other 19 records end.

ref_settle at ff_hot fell from 0.27 LSB in the records of the deck before the comparator clock change to
0.03 LSB here. The references' step responses are the same in both decks within 1 mV (scratch runs of the
adc_long record at ff_hot, low range, around the MSB step at 353 ns). The difference lies in the instant at
which the figure is taken, CLKC's crossing of VDD/2. With the old 0.7 ns edge the comparator's tail already
conducted well before that crossing, and its kickback through the array had moved VREFP - VREFN by about
0.4 mV (0.24 LSB) when the figure was read. With the squared edge the crossing comes as the tail turns on.

One development run of the overrange record has been made, at ff_hot, high range (`signoff sim
benches/records.toml overrange --corner ff_hot --at range_high=1 --out build/dev/overrange`, 2026-12-25,
schematic blocks with the extracted array, one thread beside about four other runs). It ran to its end and
met every row: code error 1 LSB, no missed EOC, ref_settle 0.279 LSB and no wrapped code. All 6 clipped
samples gave the code of their rail (0 for ideal positions of -5.96, -8.66 and -10.04, 255 for 263.47,
265.52 and 266.24). The fit over the other 10 samples gave a full scale of 0.89765 V against a VFS of
0.89787 V and an offset of -0.03 LSB. Power was 4.163 mW, the aperture delay 0.967 ns and clock_duty_pct
49.81. The run took 24.0 CPU-minutes (user and sys, 23 min 57 s of wall time).

### Earlier runs of the 24-sample record

Until these records were added, the target was `make adc-long`, which ran adc_long alone at ss_cold and ff_hot
in the low range. On 2026-12-25, with the deck of that landing (gear at reltol = 1e-3, trtol 2, both corners
side by side, nothing else running), it ran both records to their end:

| Corner | code_error | eoc_missed | ref_settle | power | aperture | CPU |
|---|---|---|---|---|---|---|
| ss_cold, low range | 1 LSB (at most 2) | 0 | 0.017 LSB (at most 0.5) | 3.063 mW | 1.052 ns | about 26 min |
| ff_hot, low range | 1 LSB | 0 | 0.278 LSB | 3.926 mW | 0.732 ns | about 26 min |

`make adc-long` ran again on 2026-12-25 with the faster DAC path of this landing (the logic's clock tree
without its root, the wider HI and LO level shifters) and 10 aF on every node (cshunt), beside the crossing
runs. The ff_hot record ran to its end with code error 1 LSB, no missed EOC, ref_settle 0.274 LSB and
4.168 mW. The ss_cold record stopped at 2.251 us with "timestep too small, cause unrecorded", so it has no
figures (build/records_new; doc/failures.md, signoff/pending, converter_timestep_stop).

These records predate the routed logic delays and were made with the 0.1 ns bridges, and they have not been
run again since. Earlier that day, with the record that dropped the first conversion and ran to 2.62 us, the same target gave
code error 1 LSB at both corners and ref_settle 0.017 and 0.278 LSB with trtol 2 (26.9 and 29.2 CPU-minutes),
and 0.016 and 0.274 LSB with trtol 1 (32 and 34 CPU-minutes). With the trapezoidal rule damped by xmu = 0.45
it passed at ss_cold (code error 1 LSB, ref_settle 0.016 LSB) and stopped at 2.247 us at ff_hot with
"timestep too small", which is why the decks now use gear (doc/failures.md).

## Gate stress

benches/stress.sp converts two samples of the whole macro after reset, at +45 % and then -45 % of full scale,
so the MSB is decided once each way, and runs on until the second conversion has closed the input switches
again (230 ns). The references start settled from the operating point. The deck writes its flattened netlist
(`listing expand`) to its run folder and saves the terminal nodes of every MOS device of the macro, thin and
thick oxide (benches/stress_saves.inc). scripts/stress_post.py takes each device's drain, gate, source and
bulk from the listing, leaving out the bench's own clock and reset drivers. It fails when a terminal was not
saved, when the run holds fewer than two samples, or when the MSB was not decided both ways. ngspice drops a
`.save` of a node that no longer exists without a word, so the include must be regenerated whenever the
macro's devices change, with `make stress-saves` (a tt run of this bench, whose listing then goes through
`python3 scripts/stress_post.py --saves`). The script prints, with device names and times, the largest
|VGS|, |VGD| and |VGB| and the largest overshoot beyond the rails, max over devices and time of
max(|VGS|, |VGD|) - VDDH. |VGB| is printed for comparison only: a PMOS in its well on VDDH with its gate at
0 V has 3.3 V gate to bulk in its normal on state, which the inverted channel shields from the oxide. One
run took 127 to 156 s on one thread (2026-12-25, this landing's circuit, development runs in build/dev).

The same run gives junction_forward_v, the largest forward bias of any drain or source junction of any MOS
device over the whole run (bulk above drain or source for an NMOS, drain or source above its well for a PMOS,
whatever node the bulk is on), with its device, junction, time and oxide on a line of its own, and the same
figure for each oxide (junction_forward_lv_v, junction_forward_hv_v). A forward-biased junction injects
carriers into the substrate or well, and it is a suspect whenever ngspice stops with "timestep too small,
cause unrecorded". When every junction stays reverse-biased the figures are 0, as overshoot_v is, and the
worst device's line prints the signed bias.

Saving the terminals of every MOS device (553 nodes in place of 379) costs little. At tt, high range, the
bench took 191 CPU-seconds with the new include and 184 with the sg13_hv saves alone, run one after the
other beside about six other runs (`signoff sim signoff/arorangesar.toml stress --corner tt --at
range_high=1`, 2026-12-25, schematic blocks with the extracted array). Both runs took the same 4,980 time
points and gave the same gate figures, so the difference lies within the spread between runs.

## Routed delays of the SAR logic

The converter decks take the SAR logic's timing from its routed block. constraints/sar_logic.sdc loads each
output with what it drives plus a route estimate: 80 fF on every HI and LO output (55 fF of level-shifter
input and 25 fF of route), 66 fF on TRK and TRK_TOP (41 fF and 25 fF), and 50 fF on EOC and DOUT, the load of
the converter benches. The SDC says how the level-shifter inputs were computed. The report step of `make flow`
(scripts/flow_report.tcl) prints every output's clock-to-output delay and its output transition at the slow,
typical and fast Liberty. scripts/flow_figures.py writes both into build/flow/logic_delays.inc, and turns
each transition (20 to 80 % in the kit's Liberty) into the linear ramp with the same 20 to 80 % time, the
transition divided by 0.6. In spice/arorangesar.spice every output leaves d_cosim through a d_buffer and a
dac_bridge with that ramp. The d_buffer gives the routed delay less half the ramp, so the bridge crosses VDD/2
at the routed delay, and the bridge drives the level shifter or the macro's port directly. A scratch deck of
one bridge with the slow Liberty's hi figures put the midpoint 0.6782 ns after its input (0.677 ns routed, plus
the 1 ps input bridge) and gave a 20 to 80 % time of 0.1608 ns.

Until this change the flow loaded every output with 20 fF, and the deck put a kit sg13g2_buf_2 (sg13g2_buf_4
on EOC and DOUT) behind each 0.1 ns bridge, whose own delay added to the routed one although the routed block
has no such buffer. With the real loads, the flow's own repair during timing-driven global placement drives
each HI, LO and TRK port through a buf_4 or buf_8 behind its register. We added no port buffers
(DONT_BUFFER_PORTS stays set), because the flow's repair already meets the 0.8 ns budget. Note that trk and
trk_top are one net in the routed block, since synthesis merges their two identical registers, so a single
buf_8 drives both level shifters.

The table gives the latest bit of each group, from the flow's reports of the routed block with its
parasitics (build/flow/reports/sta_*.txt, no derate). The figures at 20 fF come from `make flow` of commit
fa25a95 on 2026-12-25. Its report step did not print transitions yet, so the same constraints went once more
through the flow with the new report step, which gave every delay and slack again to the last digit. The
figures at the real loads come from `make flow` of this change on 2026-12-25. The last two columns come
from `make flow` once TRK also drove the comparator clock's HOLD gate in sar_delay (81 fF on trk, 66 fF on
trk_top, 2026-12-25). That run placed a weaker cell on the merged trk net, whose transition at the slow
Liberty doubled to 0.24 ns while its delay stayed within the 0.8 ns budget.

| Output | Liberty | Delay at 20 fF (ns) | Delay at the real load (ns) | Delay with the HOLD gate (ns) | Transition at 20 fF (ns) | Transition at the real load (ns) | Transition with the HOLD gate (ns) |
|---|---|---|---|---|---|---|---|
| trk and trk_top | slow | 0.6461 | 0.6721 | 0.6826 | 0.2710 | 0.1238 | 0.2405 |
| hi | slow | 0.5994 | 0.6770 | 0.6630 | 0.2527 | 0.1608 | 0.0897 |
| lo | slow | 0.5745 | 0.6811 | 0.6791 | 0.2170 | 0.1654 | 0.1639 |
| eoc | slow | 0.5151 | 0.6463 | 0.6483 | 0.1460 | 0.3341 | 0.3370 |
| dout | slow | 0.5101 | 0.6440 | 0.6423 | 0.1460 | 0.3310 | 0.3294 |
| trk and trk_top | typical | 0.4269 | 0.4452 | 0.4519 | 0.1751 | 0.0811 | 0.1582 |
| hi | typical | 0.4041 | 0.4494 | 0.4401 | 0.1653 | 0.1048 | 0.0591 |
| lo | typical | 0.3873 | 0.4526 | 0.4514 | 0.1415 | 0.1087 | 0.1071 |
| eoc | typical | 0.3460 | 0.4296 | 0.4304 | 0.0943 | 0.2160 | 0.2178 |
| dout | typical | 0.3420 | 0.4282 | 0.4262 | 0.0943 | 0.2139 | 0.2129 |
| trk and trk_top | fast | 0.2941 | 0.3097 | 0.3139 | 0.1114 | 0.0543 | 0.1041 |
| hi | fast | 0.2818 | 0.3122 | 0.3054 | 0.1080 | 0.0697 | 0.0399 |
| lo | fast | 0.2706 | 0.3148 | 0.3121 | 0.0928 | 0.0735 | 0.0714 |
| eoc | fast | 0.2411 | 0.2942 | 0.2941 | 0.0607 | 0.1381 | 0.1392 |
| dout | fast | 0.2378 | 0.2933 | 0.2911 | 0.0607 | 0.1368 | 0.1361 |

The flow bench read these slacks (`signoff sim signoff/arorangesar.toml flow --out build/dev/flow_before`
and `--out build/dev/flow_after`, 2026-12-25). The worst setup path at the slow Liberty now ends at lo[4],
0.715 ns after the clock with the 5 % derate, where it ended at trk (0.678 ns) before.

| Figure | At 20 fF | At the real loads | With the HOLD gate |
|---|---|---|---|
| setup slack, slow / fast Liberty | 0.1216 / 0.4912 ns | 0.0849 / 0.4694 ns | 0.0833 / 0.4704 ns |
| hold slack, slow / fast Liberty | 0.2740 / 0.1151 ns | 0.2926 / 0.1245 ns | 0.2913 / 0.1242 ns |
| route violations | 0 | 0 | 0 |

The SAR logic is now built from a sequencer and a register (rtl/sar_sequencer.sv, rtl/sar_register.sv),
which the dual logic shares. The single block's ports and cycles are the same, but synthesis and placement
moved (`make flow`, 2026-12-26, every figure the same on rerun). At the slow Liberty the delays went from
0.6826 to 0.6353 ns for trk, 0.6630 to 0.6733 ns for hi and 0.6423 to 0.6534 ns for dout, and the ramps
from 0.4008 to 0.2343 ns for trk, 0.1495 to 0.2585 ns for hi and 0.2732 to 0.2600 ns for lo. Setup slack
went from 0.0833 to 0.0860 ns, hold slack from 0.1242 to 0.1224 ns, the latest DAC control from 0.6826 to
0.6800 ns after the clock (slow Liberty, no derate), and the block's typical power from 0.3148 to
0.3204 mW. The dual block, routed by the same script with TRK_TOP at 132 fF and TRK at 147 fF (both
channels' level shifters and their routes, and the shared delay line's HOLD gate on TRK), has setup slack
0.0469 ns, hold slack 0.1235 ns, no route violation, its latest DAC control 0.7172 ns after the clock and
0.5031 mW at the typical Liberty (`python3 benches/flow.py --dual`).

With these delays and ramps in the decks, the short benches ran at tt on 2026-12-25 (`signoff sim
signoff/arorangesar.toml BENCH --corner tt`, high range for stress and sampler, schematic, with the extracted
array in stress and sampler). The stress bench gave an overshoot of 0.306 V and a largest gate voltage of 3.606 V, against 0.298 and
3.598 V in the CI run of the deck with the buffers. The sampler bench gave a track error of 0.383 LSB (0.382
before) and a level-shifter delay of 0.526 ns. The delay bench holds none of the changed parts and gave t_d
3.463 ns and a decision time of 0.539 ns, as before. One whole-converter run, `signoff sim
benches/crossings.toml adc --corner fast_hot_low_supply --at range_high=0`, pairs the slow Liberty's delays
with the shortest t_d, so reference settling is tightest there. It took 17.7 CPU-minutes (user and sys of the
signoff process and its children) and 17.7 minutes on the clock, on the schematic with the extracted array,
and no other whole-converter run was made.

| Figure (limit) | Deck with the buffers, doc/corners.md | Routed delays and ramps, this change |
|---|---|---|
| code_error (at most 2 LSB) | 1 LSB | 1 LSB |
| eoc_missed (0) | 0 | 0 |
| ref_settle (at most 0.5 LSB) | 0.261 LSB | 0.234 LSB |
| power | 3.373 mW | 3.361 mW |
| aperture | 1.349 ns | 1.279 ns |


## Dual macro

arorangesar_dual (spice/arorangesar_dual.spice) is the converter twice on one set of reference drivers.
Channels A (I) and B (Q) each have their own sar_sampling_network, array and sar_comparator, and share
ref_bias, ref_ladder, the three ref_follower drivers, the clock buffer, sar_delay and one d_cosim instance of
the dual SAR logic. benches/dual_fixture.inc drives channel B with channel A's sine a quarter period ahead,
and scripts/dual_post.py judges each channel with the adc post script's own measurement under the names of
its channel. It adds the figures of the pair: dual_ref_settle_lsb (the worst of either channel's decisions),
dual_eoc_missed (conversions in which either channel has no EOC), dual_power_mw (both rails and the logic)
and dual_sample_skew_ps. It fails when the channels do not sample together, or when a channel's codes follow
the other channel's input better than its own, which is what swapped outputs give.

The fixture gives each channel the routed delays and ramps of the dual block's own flow
(benches/logic_timing_dual.inc, from build/flow_dual/logic_delays.inc), and the post script adds the routed
dual logic's power at the typical Liberty (build/flow_dual/logic_power.txt, 0.503 mW).

### Kicks on the shared references

With merged-capacitor switching every DAC step of either channel takes charge from VREFP and gives it to
VREFN, so the two channels' kicks always add. A source follower recovers from a pull down through its own
gm, but from a push up only through its sink current, so the kick does not simply double. We measured it
first on a scratch copy of the single macro with a second sampling network and comparator on the same
controls, so that both arrays step together, which is the worst case. The record is the adc deck's sine at
87 % FS, 3 conversions, low range, schematic blocks with the extracted array, with 150 fF on each line as in
the single macro. The first row is the single macro's own figure from its adc runs.

| Main followers, VREFP / VREFN / VCM | ff_hot | fast_hot_low_supply | CPU-minutes a run |
|---|---|---|---|
| single macro, 300 / 300 / 100 uA | 0.031 | 0.234 | |
| 300 / 300 / 100 uA | 0.386 | 1.665 | 13.0, 12.0 |
| 400 / 400 / 33 uA | 0.152 | 0.683 | 13.0, 11.7 |
| 400 / 600 / 100 uA | | 0.573 | 11.4 |
| 500 / 500 / 100 uA | | 0.371 | 11.5 |

ref_settle is in LSB, limit 0.5. At fast_hot_low_supply the slow Liberty's logic delays meet the shortest
t_d, so the DAC step comes about 0.7 ns closer to the decision than at ff_hot. VREFN then rises by about
14 LSB at the step, against 6 LSB of dip on VREFP, and recovers with a time constant of about 0.5 ns.
VREFN alone at 600 uA gains less than both lines at 500 uA.

The VCM driver already runs at 100 uA in the single macro, because ref_bias gives it a third of the
followers' bias (1.33 uA), so no current can be taken from it without going below the single macro's. At
33 uA VCM dipped by 26 to 38 mV at each sampling instant (tt, high range), which is common mode but not
needed. The dual therefore keeps VCM at 100 uA and runs VREFP and VREFN at 400 uA each (ref_follower's
main_fingers = 160 and sink_fingers = 200), which holds the settling row at ff_hot with margin and the
power row at tt. 500 uA on both lines would hold fast_hot_low_supply with margin as well, at about 0.66 mW
more at tt, which the 5.0 mW budget does not hold.

### Follower loops with the dual sizes

Scratch copies of the loops and startup decks with the dual's follower sizes, both arrays' heaviest state
on the lines and 300 fF of wire on each line (2026-12-26, schematic with the extracted arrays). The single
macro's loops bench at tt gave the same 77.8 deg and 164 ohm as before with the parameters at their
defaults.

| Figure (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin, worst loop, high / low range (at least 45 deg) | 78.2 / 74.3 | 78.1 / 73.4 | 78.9 / 75.9 |
| Rout of VREFP and VREFN (single macro 164 / 148 / 195) | 123 ohm | 111 ohm | 146 ohm |
| Rout of VCM | 357 ohm | 309 ohm | 439 ohm |
| startup settling, high / low range (at most 20 us) | 4.3 / 4.4 us | 4.6 / 4.7 us | 4.1 / 4.2 us |

### Shared comparator clock

sar_delay drives both comparators' clock inputs and 40 fF of wire in the dual. Scratch copies of the delay
bench with one and with two comparators (45 % clock, schematic, 2026-12-26):

| Figure (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_d, one / two comparators (2.8 to 4.3 ns, at least 3.4 at ss_cold) | 3.439 / 3.474 | 4.020 / 4.075 | 3.321 / 3.346 |
| decision time (at most 2.3 ns) | 0.434 / 0.455 | 0.797 / 0.841 | 0.315 / 0.324 |
| decision window (at least 0.5 ns) | 1.758 / 1.729 | 1.204 / 1.145 | 2.034 / 2.022 |
| CLKC 10 to 90 % rise | 0.113 / 0.181 | 0.148 / 0.256 | 0.095 / 0.142 |

Every row holds, so the dual shares sar_delay. The edge stays well below the 0.7 ns edge that once let the
comparator regenerate before its reset devices turned off.

### Verilator shim and the dual logic's outputs

ngspice's Verilator shim tests each output bit with a shift of a 32-bit integer, so bit 32 of a 33-bit output
vector reads bit 0. With trk there, TRK followed DOUTB and both channels gave code 128 on every sample,
because the bottom plates never tracked. The cosim wrapper (rtl/sar_logic_dual_cosim.sv) therefore puts 32
bits in its vector and leaves trk out, and the deck drives TRK from trk_top, which the sequencer sets
exactly as trk, through trk's own routed delay and ramp.

### Runs of the dual

The first runs (2026-12-26, scratch configurations) had the single logic's routed delays and power standing
in for the dual block's and the 33-bit vector's TRK taken from bit 31. They set the follower sizes above.
VREFP and VREFN at 400 uA, VCM at 100 uA, schematic blocks with the extracted arrays, one thread each beside
up to two other runs, CPU time as user and sys of the signoff process and its children:

| Record | Corner, range | dual_ref_settle (at most 0.5 LSB) | dual_eoc_missed | Code error A / B | dual_power | CPU-minutes |
|---|---|---|---|---|---|---|
| dual | tt, high | 0.080 | 0 | 0 / 0 | 4.774 mW | 12.3 |
| dual | ff_hot, low | stop at 166.43 ns | | | | 5.3 |
| dual | fast_hot_low_supply, low | 0.448 | 0 | 0 / 0 | 4.354 mW | 11.2 |
| dual_records | tt, high | 0.080 | 0 | 1 / 1 | 4.774 mW | 27.7 |
| dual_records | ff_hot, low | 0.133 | 0 | 1 / 1 | 5.461 mW | 28.3 |

The stop at ff_hot, low range, came with "timestep too small, cause unrecorded" as CLK's falling edge ran
through the delay line, as in the single macro's small record (doc/failures.md). On the dual block's own
routed timing and power, the same short record at ff_hot, low range (`signoff sim signoff/arorangesar.toml
dual --corner ff_hot --at range_high=0`, 2026-12-26) ran to its end with dual_ref_settle 0.141 LSB, no
missed EOC and code error 1 / 0 LSB, in 18 minutes of wall time beside eight other runs on 8 cores. In every run the two
channels' sampling instants agree to within 0.1 fs, because both sampling switches take TRK_TOP through
equal level shifters.

### make dual

`make dual` runs the eight-conversion quadrature record (dual_records, both channels at 90 % of full scale,
channel B a quarter period ahead) at tt, ss_cold and ff_hot in both ranges, and beside it one record with
channel A at 110 % of full scale and channel B at 87 % (dual_overrange) at tt, high range. Both are in
benches/dual.toml, on the dual block's routed timing, with the extracted arrays. DUAL_JOBS (6) sets the
cores of the first and DUAL_OUT (build/dual) the folder. It needs the dual logic's library,
build/cosim/sar_logic_dual.so.

Its 7 runs ran again on 2026-12-26 with the deck of this landing, which solves with Sparse 1.3, schematic
blocks with the extracted arrays, each started with the target's own command for one corner and range
(`signoff sim benches/dual.toml dual_records --corner <corner> --at range_high=<0 or 1>`, and dual_overrange
at tt, high range), eight at a time on 8 cores beside the 20 runs of `make records`. Every record ran to its
end and met every row. The last column is each run's CPU time (user and sys of the signoff process and its
children). Code errors are after offset and gain removal, and the limits are 1 LSB at tt in the high range
and 2 LSB elsewhere.

| Record | Corner, range | Code error A / B (LSB) | EOC missed | dual_ref_settle (LSB) | dual_power (mW) | CPU-minutes |
|---|---|---|---|---|---|---|
| dual_records | tt, high | 1 / 1 | 0 | 0.077 | 4.947 | 41.2 |
| dual_records | tt, low | 1 / 1 | 0 | 0.072 | 4.952 | 40.9 |
| dual_records | ss_cold, high | 1 / 1 | 0 | 0.044 | 4.373 | 38.4 |
| dual_records | ss_cold, low | 1 / 1 | 0 | 0.038 | 4.378 | 37.9 |
| dual_records | ff_hot, high | 1 / 1 | 0 | 0.148 | 5.629 | 42.9 |
| dual_records | ff_hot, low | 1 / 1 | 0 | 0.140 | 5.634 | 43.6 |
| dual_overrange | tt, high | 1 / 1 | 0 | 0.078 | 4.947 | 40.6 |

The first run of `make dual` (2026-12-26, KLU, 36 minutes of wall time with eight runs side by side) ran every
record to its end with the same rows met and figures within 0.002 LSB and 0.001 mW of these, except the code
error at ff_hot, low range, 0 / 0 LSB there. Each run took 28.6 to 32.1 minutes of wall time on KLU.

In the over-range record, channel A clipped its 2 samples beyond full scale at the rails with no wrapped
code, and channel B beside it kept a code error of 1 LSB and the same settling of VREFP - VREFN (0.078 LSB
against 0.077 LSB in the record without over-range, Sparse runs above), because a clipped channel switches its capacitors
exactly as a full-scale one does. The power holds the routed dual logic's 0.503 mW in every run (the
typical Liberty's figure); the budget of 5.0 mW is stated at tt.
