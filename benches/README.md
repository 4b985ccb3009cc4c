# Benches

Every bench is a plain ngspice deck that `signoff` runs at each corner, except the trim search, which is a
command bench. Each prints its figures as `name = value`. The rows that hold them are in
signoff/arorangesar.limits.toml and signoff/arorangesar.toml.

| Bench | Kind | Circuit | Main figures |
|---|---|---|---|
| adc | deck, post script scripts/adc_post.py | whole converter, SAR logic in d_cosim | code_error_lsb, eoc_missed, ref_settle_lsb, power_mw, fs_fit_v, vfs_v, aperture_ns |
| sampler | deck | sampling network, level shifters, switches and DAC | track_error_lsb, ronc_*_ns, lvlshift_ns, sample_order_ns |
| comparator_noise | deck | sar_comparator, .noise at the integration-phase bias | noise_uv_rms (an estimate from .noise) |
| loops | deck | bias, ladder and the three followers on the DAC load | phase_margin_deg, erramp_gain_db, rout_*_ohm |
| startup | deck | bias, ladder and followers, supplies ramped in 1 us | settle_us, lv_peak_v |
| trim | command, benches/trim.py | bias, ladder and followers | vfs_error_pct, trim_code, vref_ua |
| delay | deck | clock buffer, sar_delay, comparator and latch | td_ns, decision_ns |

## Whole-converter run time

The adc deck holds 1260 PSP transistors, which makes it by far the longest run. One tt run at range_high = 1
(`signoff sim signoff/arorangesar.toml adc --corner tt`, schematic, on this machine with the five other adc
runs beside it) took 18 minutes (1077 s). The ss_cold and ff_hot runs took 1085 s and 1157 s. The bench allows
90 minutes a run.

The deck uses trapezoidal integration at reltol = 1e-3 instead of the project's gear at 1e-4, and the KLU
solver with rshunt = 1e12. Trapezoidal steps need 2.3 times less CPU for the same result. Over the first 230
ns at tt (two conversions, 20 comparator decisions), the differential top-plate voltage at each decision
agreed between the two settings within 6 uV wherever it was below 10 mV, and within 0.2 % of its value above
that (scratch runs of the adc deck, 294 s against 675 s). The default sparse solver made the ss_cold run ten
times slower than tt. KLU needs rshunt to find the operating point while the top plates float, and the 1 Tohm
it puts on every node equals the gmin that ngspice places across every junction. KLU against sparse on the
same 230 ns agreed within 0.17 mV above 10 mV and within 11 uV below at tt, and within 12 uV at every decision
at ss_cold, where sparse took 2410 s and KLU 145 s.
