# gate_overshoot, attempt 3: charge dummies in the level shifter

Change, on top of attempts 1 and 2: half-size thin-oxide NMOS dummies on the level shifter's x1 and x2
nodes (spice/sar_lvlshift.spice), driven from the opposite input, to cancel the charge that the pull-downs
kick into y1 and y2.

Runs: the stress and sampler benches as in attempt 1, 2026-12-25.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| overshoot beyond the rails | 0.179 V | 0.218 V | 0.184 V |

The level shifters' own kick fell from 0.195 to 0.133 V, but ss_cold was worse than with attempt 2 alone,
because the shifted edges moved the kick on tref, and the shifter's delay rose by 6 to 12 ps. Not kept.
