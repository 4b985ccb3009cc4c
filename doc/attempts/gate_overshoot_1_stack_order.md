# gate_overshoot, attempt 1: stack order in the gp and gn gates

Change: in spice/sar_dacsw.spice, hib (lob) moved to the supply end of the gp (gn) PMOS stack and tref to
the output, so that the PMOS next to gp no longer switches while gp is high at the end of a conversion.

Runs: `signoff sim signoff/arorangesar.toml stress --corner tt,ss_cold,ff_hot --at range_high=1` and
`signoff sim signoff/arorangesar.toml sampler --corner tt,ss_cold,ff_hot --at range_high=1,0` on a scratch
branch, 2026-12-25, with the level shifters and logic of the landing before.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| overshoot beyond the rails, the same branch before the change | 0.367 V | 0.353 V | 0.361 V |
| overshoot beyond the rails, with the change | 0.282 V | 0.295 V | 0.260 V |

The sampler bench's track_error did not move. gp and gn rose 49 to 78 ps later (b6 209 to 270 ps at tt), and
the adc bench at ff_hot, low range, gave code error 1 LSB and ref_settle 0.266 LSB against 0.259. Not kept:
the row is still missed, and the later gate edge costs settling time where the references had the least.
