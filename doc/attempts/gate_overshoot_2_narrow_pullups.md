# gate_overshoot, attempt 2: narrower pull-ups of sn and sp

Change, on top of attempt 1: XMSP at w = k x 0.15 um, l = 0.75 um and XMQP at w = k x 0.15 um, l = 1.0 um in
spice/sar_dacsw.spice, the same L/W with a fifth to a quarter of the channel area, so that less channel
charge kicks sn and sp.

Runs: the stress and sampler benches as in attempt 1, 2026-12-25.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| overshoot beyond the rails | 0.196 V | 0.182 V | stopped at 214 ns, "timestep too small" at node vinp |

The faster sn took away the slow edges that the input switch relies on: the sampling order fell from 438 to
299 ps and sn's rise at the return to tracking from 734 to 376 ps. The sampler bench passed (0.383 to 0.412
LSB). Not kept.
