# arorangesar datasheet

arorangesar is an 8-bit, 10 MS/s fully differential SAR ADC hard macro on IHP SG13G2 for a baseband receive
path. It samples the input on the bottom plates of two binary-weighted MIM arrays, resolves each sample in
eight comparator decisions of a 120 MHz clock (12 clocks per conversion), and shifts the word out serially
on DOUT. Its DAC references VREFP, VREFN and VCM are made on chip by replica-biased source followers on a
3.3 V rail, so the SoC supplies only VREF (1.2 V), a 10 uA bias current and the clock. RANGE selects a full
scale VFS of 0.9 V or 0.45 V (differential, peak to peak), each range with its own 4-bit trim word, and the
input common mode is 0.6 V.

Every figure below names its source: the real-number model (with its parameters from block runs at the same
corner), the schematic of the blocks with estimated wire loads, or the extracted layout of the capacitor
array, which is the only block drawn so far. Each comes from the `signoff run` of the CI run named under
Sources, unless the row says otherwise.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | in | Input, common mode 0.6 V, VFS/2 peak on each side at full scale |
| VREF | in | Reference voltage, 1.2 V, draws at most 12 uA |
| IBIAS | in | Bias current, 10 uA into the pin |
| CLK | in | 120 MHz clock, 45 to 55 % duty |
| RST_N | in | Reset, active low, asserted asynchronously and released on a CLK edge |
| RANGE | in | 1 selects VFS = 0.9 V, 0 selects VFS = 0.45 V |
| TRIMH[3:0] | in | VFS trim word of the high range, two's complement, 0 is nominal, 0.99 % of VFS a step |
| TRIML[3:0] | in | VFS trim word of the low range, the same coding |
| DOUT | out | Serial data, MSB first, changes on the rising CLK edge |
| EOC | out | High for one clock, the clock before the first bit of a word |
| VDD, VSS | supply | Core and logic, 1.08 to 1.32 V |
| VDDH | supply | Reference drivers and capacitor-side switches, 3.0 to 3.6 V |

The input should be driven with a source impedance of about 100 ohm per side, as in every bench: each input
sees the bottom plates of 128 units (about 0.85 pF) during tracking. A higher source impedance lengthens
the settling of the sampled input (the track_error row below).

## Conversion timing

A conversion takes 12 clocks. The logic tracks for four clocks (states 11, 0, 1 and 2), samples on the
rising edge into state 3, and makes one comparator decision in each of states 3 to 10. The comparator fires
on CLKC, the clock delayed on chip by t_d (about 3.5 ns), and its result sets the next capacitor pair at the
following rising edge. While the array tracks, TRK holds CLKC low, so the comparator stays in reset and
does not kick the top plates or the input. The finished word is shifted out on DOUT during the next conversion, MSB first, on
the eight rising edges after EOC.

```
CLK     _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
state     11  0   1   2   3   4   5   6   7   8   9  10  11   0   1   2  ...   7
TRK     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                        ^ sample (t_ap after the edge)
CLKC    __________________|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_________________   (CLK delayed by t_d)
decision                  b7  b6  b5  b4  b3  b2  b1  b0
EOC     ____________________________________________|‾‾‾|____________________
DOUT    ==== previous word =========================X b7 X b6 X b5 ... X b0 X 0
```

| Parameter | Value | Source |
|---|---|---|
| Conversion rate | 10 MS/s at 120 MHz | design |
| Latency, sampling edge to the last bit on DOUT | 16 clocks (133 ns) | design (rtl/sar_logic.sv) |
| Aperture delay t_ap, CLK to the top plates opening | 0.99 ns (tt), 1.43 ns (ss_cold), 0.89 ns (ff_hot) | schematic with the extracted array and routed logic delays, adc bench |
| Comparator clock delay t_d, CLK rising to CLKC rising | 3.44 ns (tt), 4.02 ns (ss_cold), 3.32 ns (ff_hot) | schematic, delay bench |
| CLK falling to CLKC falling | 1.91 ns (tt), 2.30 ns (ss_cold), 1.94 ns (ff_hot) | schematic, delay bench |
| CLKC high time with a 45 % clock | 2.19 ns (tt), 2.00 ns (ss_cold), 2.35 ns (ff_hot) | schematic, delay bench |
| Comparator decision time at 0.88 mV | 0.43 ns (tt), 0.80 ns (ss_cold), 0.32 ns (ff_hot) | schematic, delay bench |
| Time from the decision to the end of CLKC's high time, 45 % clock (at least 0.5 ns) | 1.76 ns (tt), 1.20 ns (ss_cold), 2.03 ns (ff_hot) | schematic, delay bench |
| Routed SAR logic, CLK to TRK, TRK_TOP, HI and LO, at the level shifters' load | at most 0.68 ns (slow), 0.45 ns (typical), 0.32 ns (fast Liberty) | routed logic with its parasitics, OpenROAD flow |

Reset is asserted asynchronously: with RST_N low, TRK is high, every capacitor sits on VCM, and EOC and DOUT
are low, with the clock running or stopped. The logic leaves reset on the second rising CLK edge after RST_N
rises and starts with a tracking phase. The first word after reset comes from the first sample, so RST_N
should be held low until the references have settled, at most 4.7 us after the supplies, VREF and IBIAS
are up (startup_time below).

## Performance

Pairs are high range / low range, and each figure is the worst over the samples of its row.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Code error, 16 samples of 1.875 MHz at 87 % of full scale, offset and gain removed (LSB) | at most 2, and 1 at tt, high range | 1 / 1 | 1 / 1 | 1 / 1 | schematic, extracted array, adc bench |
| Conversions without EOC in that record | 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic, extracted array, adc bench |
| VREFP - VREFN before each decision, against its settled value (LSB) | at most 0.5 | 0.023 / 0.021 | 0.020 / 0.018 | 0.030 / 0.031 | schematic, extracted array, adc bench |
| ENOB, 1024 samples of 302.734375 kHz at -0.5 dBFS (bits) | at least 7.2 / 6.8 | 7.86 / 7.77 | 7.87 / 7.83 | 7.83 / 7.65 | model, model bench |
| SFDR on that record (dB) | at least 55 (stretch) | 64.9 / 67.1 | 65.2 / 65.8 | 67.5 / 65.7 | model, model bench |
| Model against transistors, noise off, every sample of the 16-sample record (LSB) | at most 1 | 1 / - | 1 / - | 1 / - | model and schematic with the extracted array, adc bench |
| Track error of the sampled input (LSB) | at most 0.5 | 0.384 / 0.401 | 0.393 / 0.406 | 0.388 / 0.412 | schematic, extracted array, sampler bench |
| Comparator input-pair noise over the integration window, estimate from .noise, without the reset (kT/C) noise of the comparator's internal nodes (uV rms) | at most 500 | 166 | 108 | 271 | schematic, comparator_noise bench |
| Comparator offset, sigma of 20 mismatch samples (mV) | at most 5 | 3.12 | 3.00 | 3.64 | schematic, comparator_offset bench |
| VFS error after the 27 C trim, 20 mismatch samples (%) | at most 3 | 0.47 / 0.49 | 0.45 / 0.54 | 0.54 / 0.53 | schematic, trim bench |
| DAC DNL, 20 mismatch samples (LSB) | at most 0.5 | 0.139 | 0.136 | 0.143 | extracted array, weights bench |
| Reference start-up, supplies ramped in 1 us (us) | at most 20 | 4.33 / 4.41 | 4.61 / 4.66 | 4.08 / 4.19 | schematic, extracted array as load, startup bench |
| Reference loop phase margin (deg) | at least 45 | 77.8 / 73.9 | 77.8 / 73.1 | 78.5 / 75.4 | schematic, extracted array as load, loops bench |

The agreement row runs in the high range only. The model's ENOB carries the comparator's systematic offset,
its input-pair noise estimate (without the reset noise of the comparator's internal nodes), kT/C noise on the
top plates, the extracted capacitances of every bit, the references' static error and their settling residue
at each decision, all from block runs at the same corner (benches/README.md). It leaves out the sampling
switches' charge injection and the input's tracking error, which the sampler bench holds under 0.42 LSB. Its
top plates hold the extracted array alone, so about 0.91 of the input reaches its comparator where the circuit
passes 0.81 to 0.84, and the comparator's offset and noise weigh about 10 % less in the model than referred to
the circuit's input.

The corners are tt (27 C, VDD 1.2 V, VDDH 3.3 V), ss_cold (ss, -40 C, 1.08 V, 3.0 V, slow passives) and
ff_hot (ff, 125 C, 1.32 V, 3.6 V, fast passives). doc/corners.md adds four crossings of these ranges.

## Power

At tt, 10 MS/s and a sine in the high range, the macro draws 3.67 mW, against the specification's 4 mW:

| Rail | Part | Power | Source |
|---|---|---|---|
| VDDH, 3.3 V | reference followers and bias, level shifters, switch decode | 3.263 mW | schematic, extracted array, adc bench |
| VDD, 1.2 V | comparator, delay line and clock buffer | 0.082 mW | schematic, adc bench |
| VDD, 1.2 V | SAR logic, routed, at 120 MHz | 0.320 mW | routed logic, typical Liberty, OpenROAD flow (inputs switching: cmp 0.5 and rst_n 0 transitions a clock) |
| | total | 3.67 mW | |

The adc runs of the last landing's CI run gave 3.26 mW at ss_cold and 4.13 mW at ff_hot (high range, with the logic's typical
power), which the specification does not bound. The three replica followers draw most of it: each main
follower carries 300 uA from VDDH whether or not the converter runs. VREF draws at most 8.2 uA (trim bench)
and IBIAS takes its 10 uA from the SoC.

## Dual macro

arorangesar_dual digitises I and Q with two channels of this converter on one set of reference drivers.
Both channels sample at the same instant and convert in lockstep from one CLK, RST_N, RANGE and trim word,
so I and Q carry no skew. Each channel has its own inputs and serial output, and one EOC serves both.

| Pin | Direction | Description |
|---|---|---|
| VINAP, VINAN | in | Input of channel A (I), as VINP and VINN above |
| VINBP, VINBN | in | Input of channel B (Q), the same |
| VREF, IBIAS, CLK, RST_N, RANGE, TRIMH[3:0], TRIML[3:0] | in | As above, one of each for both channels |
| DOUTA, DOUTB | out | Serial data of channel A and B, MSB first, changing on the same rising CLK edges |
| EOC | out | High for one clock, the clock before the first bit of both words |
| VDD, VSS, VDDH | supply | As above |

The conversion timing is the one drawn above for both channels at once. One reset synchroniser and one state
counter drive both SAR registers, so a release of RST_N anywhere in the clock starts both channels on the
same edge (the dual logic's reset test releases it at 14 phases of the clock). The two channels' sampling
instants agree to within 0.1 fs in every dual run. The trim words set the full scale of both channels
together, since the references are shared.

| Parameter | Value | Source |
|---|---|---|
| Code error after offset and gain removal, each channel, 8 samples a channel in quadrature | at most 1 LSB at every corner and range | schematic, extracted arrays, routed dual logic, `make dual` |
| VREFP - VREFN against its settled value before every decision of either channel | 0.078 LSB (tt, high range), 0.141 LSB (ff_hot, low range) | the same, dual bench |
| Sampling instants of the two channels | within 0.1 fs | the same |
| Routed dual logic, CLK to the DAC controls, slow Liberty | at most 0.72 ns | routed logic with its parasitics, OpenROAD flow |

At tt, 10 MS/s and a sine in the high range, the pair draws 4.95 mW against the 5.0 mW budget of the
dual macro:

| Rail | One channel (arorangesar) | arorangesar_dual | Two arorangesar macros |
|---|---|---|---|
| VDDH, 3.3 V (followers and bias, level shifters, switch decode) | 3.263 mW | 4.337 mW | 6.527 mW |
| VDD, 1.2 V (comparators, delay line, clock buffer) | 0.082 mW | 0.106 mW | 0.164 mW |
| VDD, 1.2 V (routed SAR logic, typical Liberty) | 0.320 mW | 0.503 mW | 0.641 mW |
| total | 3.67 mW | 4.95 mW | 7.33 mW |

A channel driven beyond full scale clips at code 0 or 255 and leaves the other channel's codes and the shared
references' settling as they are (channel A at 110 % of full scale beside channel B at 87 %, tt, high range,
`make dual`).

## Offset

The converter's offset is not trimmed and is reported as it is. It comes mostly from the comparator's input
pair, whose untrimmed input offset has a sigma of 2.73 to 3.12 mV over 20 mismatch samples at the three
corners (comparator_offset bench, schematic). Only 0.81 to 0.84 of the input difference reaches the
comparator's inputs, because the top plates also hold the comparator's input, the sampling switches and
their wiring (the attenuation that the sampler bench prints, schematic with the extracted array). The
converter's input-referred offset therefore has a sigma of about 3.3 to 3.9 mV: about 1.1 LSB in the high
range (3.5 mV) and 2.2 LSB in the low range (1.76 mV). The sampling switches' mismatch is not part of any mismatch run. Without
mismatch, the offset that the fit removes from the adc records is below 0.07 LSB at every corner. An SoC
that needs a smaller offset can measure it at start-up with the inputs shorted and subtract it.

## Production trim

The VFS of each range is trimmed once, at 27 C and nominal supplies, and the word is held in the SoC and
driven onto TRIMH or TRIML. The trim moves VFS by 0.99 % a step over codes -8 to +7 (-7.9 % to +6.9 %), and
the trim of one range leaves the other range's VFS as it is.

The macro has no test access to VREFP and VREFN, so the tester measures VFS through the converter, from
the input levels at which two chosen codes change. For each range:

1. Set RANGE, drive VINP and VINN from a precise differential DC source about 0.6 V, and start converting.
2. For each trim code from -8 to +7: find the
   differential input at which the output steps from code 25 to 26, and the one at which it steps from 229
   to 230, each by a search of the DC level to 0.1 mV while counting the share of each code over a few
   hundred conversions (the transition is where the two codes are equally frequent).
3. The full scale at that code is VFS = 256 (V(229/230) - V(25/26)) / 204. Offset drops out of the
   difference.
4. Keep the code whose VFS lies closest to the target (0.9 V or 0.45 V), and store it.

Because VFS rises monotonically with the code, a tester can instead measure code 0, take
k = round(-error / 0.99 %), and measure k and its two neighbours, at most eight searches in place of 32.

The trim bench runs the same choice on the circuit, with VREFP - VREFN read directly in place of the code
transitions: for each of 20 mismatch samples it steps through the 16 codes at 27 C, keeps the best one,
and then moves to the corner with that word held. The VFS error left after trim is the vfs_trim row above
(0.54 % at worst, over both ranges, three corners and 20 samples). Before trim, VFS lies within 1.36 % of
its target at 27 C in the high range and 2.48 % in the low range, and the chosen codes run from -1 to +2. The
code-transition measurement of steps 2 and 3 is not itself simulated.

## Plots

The model's spectrum at tt in both ranges (model bench):

![model spectrum](plots/model_spectrum.png)

The 16-sample record at tt, high range, on transistors with the extracted array (adc bench), and the model
with noise off on the same record (adc bench). The lower panel shows each code less the ideal code at its
sampling instant, before the offset and gain fit, so the ideal quantiser's half-LSB step shows as a mean
near -0.5:

![record codes](plots/record_codes.png)

The trim search at 27 C in the high range, 20 mismatch samples (trim bench). The band is the 3 % limit:

![trim steps](plots/trim_steps.png)

The drawn capacitor array (doc/layout.md):

![sar_capdac](sar_capdac.png)

scripts/datasheet_plots.py draws the first three from a `signoff run` of signoff/arorangesar.toml
(`python3 scripts/datasheet_plots.py --runs build/signoff/arorangesar/spec`, with matplotlib).

## Sources

Every figure above, unless its row says otherwise, comes from `bash .ci/run` on a clean clone of this
landing on 2026-12-26, which ran `signoff run` on signoff/sar_capdac.toml (SIGNOFF PASS) and
signoff/arorangesar.toml (SIGNOFF OPEN, its only failing row gate_overshoot in signoff/pending). The benches are described in benches/README.md, the drawn array in doc/layout.md,
and four more corner crossings in doc/corners.md, where every row was met. The stress bench finds edges in
the switch decode that kick sg13_hv gates 0.28 to 0.31 V beyond their rails,
over its own 0.1 V row, and a whole-converter simulation can stop with "timestep too small" (3 of 53 runs did on
the KLU solver, and 1 of 43 on Sparse, which the decks now use); both stand open
in signoff/pending. The same bench finds floating stack nodes
of the decode forward-biasing their junctions by 0.50 V at every corner (an own stretch row of 0.3 V). The blocks other than the
capacitor array are schematics with estimated wire loads, and their layout is not drawn yet. The noise
figures are estimates from .noise, because ngspice's devices are silent in transient.
