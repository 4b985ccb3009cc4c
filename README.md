# arorangesar

arorangesar is an 8-bit, 10 MS/s fully differential SAR ADC hard macro on IHP SG13G2, made for the baseband
receive path of a radio SoC. It samples on the bottom plates of two binary-weighted MIM arrays, switches them
around VCM, and resolves each sample with a StrongARM comparator in eight decisions of a 120 MHz clock. The
DAC references VREFP, VREFN and VCM are made on chip by replica-biased source followers on a 3.3 V rail, so
the SoC supplies only VREF (1.2 V), a 10 uA bias current and the clock. RANGE selects a full scale VFS of
0.9 V or 0.45 V (differential, peak to peak), and each range has its own 4-bit trim word.

The converter stands at transistor level with the SAR logic running in ngspice through d_cosim and
Verilator. Its core, the two capacitor arrays, is drawn as one common-centroid array of MIM units with a
ring of dummies (doc/layout.md), clean under the kit's DRC deck and LVS, and every bench that holds the
array simulates it as extracted (Magic, capacitance only). The other blocks are schematics with estimated
wire loads. The SAR logic goes through the kit's stock OpenROAD flow at 120 MHz, and the converter's benches
carry its routed clock-to-output delays and power. A real-number model in SystemVerilog around the same
logic takes its parameters from block runs at each corner, gives ENOB and SFDR over 1024 samples, and
agrees with the transistors within 1 LSB on the adc bench's record. doc/datasheet.md is written for the SoC
team that integrates the macro.

## Block diagram

```
                     VREF     IBIAS                               VDDH (3.0 to 3.6 V)
                       |        |
                 +-----+----+ +-+--------+     +----------------------------------+
  RANGE, TRIMH,  |ref_ladder| | ref_bias |     | ref_follower x3                  |
  TRIML -------->| 160 kohm |-|          |---->| error amplifier, replica (1 part)|---> VREFP
                 | taps,trim| |          |     | and main follower (10 parts)     |---> VREFN
                 +----------+ +----+-----+     +----------------------------------+---> VCM
                       VSETP, VSETN, VSETCM         |                      |
                                   | IBN3           |                      |
  CLK --[buf]--+--> sar_delay --> CLKC              v                      v
               |                   |        +-------------+  +-------------------------------+
               |            +------v-----+  | sar_sampler |  | sar_dacsw x16 (input, VREFP,  |
               |            | sar_compa- |  | top plates  |  | VCM, VREFN), break-before-    |
               |            | rator, SR  |<-+ to VCM      |  | make decode on VDDH           |
               |            | latch      |  +------^------+  +---------------^---------------+
               |            +------+-----+         |  TOPP, TOPN            |  BP[6:0], BN[6:0]
               |                   | CMP    +------+-------------------------+------+
               v                   v        |  sar_capdac: 2 x 128 units of cap_cmim  |<--- VINP, VINN
        +------------------------------+    +-----------------------------------------+
        | sar_logic (SystemVerilog)    |  TRK, TRK_TOP, HI[6:0], LO[6:0]
        | 12 states per conversion     |---> sar_lvlshift x16 (VDD to VDDH) ---> switches
        +------------------------------+
                 | DOUT (serial, MSB first), EOC
```

sar_delay holds CLKC low while TRK is high, so the comparator fires only in the eight decision clocks of a
conversion. The logic and the comparator run on VDD (1.08 to 1.32 V). Every switch on the capacitor side is sg13_hv and
gated from VDDH, because no thin-oxide switch conducts well between 0.45 and 0.65 V at 1.08 V and -40 C.

## Results

Each figure is the worst over the samples of its row, from the `signoff run` of both configurations in the
CI run of 2026-12-26 on a clean clone of this landing's code (below), and each names its bench. Pairs are high
range / low range. The Circuit column says what was simulated: the blocks' schematics with estimated wire
loads and the drawn capacitor array extracted (Magic, capacitance only) wherever the bench holds it, the
extracted array alone, the real-number model, the RTL, or the routed SAR logic. Every converter run carries
the routed logic's clock-to-output delays of its corner, and the power row adds the routed logic's power at
120 MHz from the flow's typical report. signoff's own table says "met on the schematic" for every row of the
converter, because its blocks are schematics; the sar_capdac netlist that its benches load is the extracted
one, and the model rows are the model's. sar_capdac ended SIGNOFF PASS and arorangesar SIGNOFF OPEN,
whose only failing row, gate_overshoot, stands in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Circuit | Bench |
|---|---|---|---|---|---|---|
| code_error_typ, high range | at most 1 LSB | 1 |  |  | schematic, extracted array | adc |
| code_error | at most 2 LSB | 1 / 1 | 1 / 1 | 1 / 1 | schematic, extracted array | adc |
| eoc_missed | 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic, extracted array | adc |
| ref_settle | at most 0.5 LSB | 0.023 / 0.021 | 0.020 / 0.018 | 0.031 / 0.032 | schematic, extracted array | adc |
| power, high range | at most 4 mW | 3.67 |  |  | schematic, extracted array, routed logic | adc |
| track_error | at most 0.5 LSB | 0.382 / 0.401 | 0.390 / 0.403 | 0.389 / 0.412 | schematic, extracted array | sampler |
| gate_overshoot (own row), high range | at most 0.1 V beyond the rails | 0.303 | 0.311 | 0.280 | schematic, extracted array | stress |
| gate_rating (own row, stretch), high range | at most 3.3 V | 3.603 | 3.311 | 3.880 | schematic, extracted array | stress |
| junction_forward (own row, stretch), high range | at most 0.3 V | 0.503 | 0.502 | 0.502 | schematic, extracted array | stress |
| model_enob_high / model_enob_low | at least 7.2 / 6.8 bits | 7.86 / 7.77 | 7.87 / 7.83 | 7.84 / 7.64 | model | model |
| model_sfdr (stretch) | at least 55 dB | 65.3 / 66.4 | 65.1 / 65.5 | 66.7 / 65.4 | model | model |
| agreement, high range | at most 1 LSB | 1 | 1 | 1 | model against schematic, extracted array | adc |
| comparator_noise (estimate from .noise, input pair only, without the reset noise of the comparator's internal nodes) | at most 500 uV | 166 | 108 | 271 | schematic | comparator_noise |
| comparator_offset (own row), sigma of 20 samples | at most 5 mV | 3.12 | 3.00 | 3.64 | schematic | comparator_offset |
| vfs_trim, 20 samples | at most 3 % | 0.47 / 0.49 | 0.45 / 0.54 | 0.54 / 0.53 | schematic | trim |
| loop_phase_margin | at least 45 deg | 77.8 / 73.9 | 77.8 / 73.1 | 78.5 / 75.4 | schematic, extracted array as load | loops |
| startup_time | at most 20 us | 4.33 / 4.41 | 4.61 / 4.66 | 4.08 / 4.19 | schematic, extracted array as load | startup |
| td_window (own row) | 2.8 to 4.3 ns | 3.439 | 4.020 | 3.321 | schematic | delay |
| td_floor_ss_cold (own row) | at least 3.4 ns |  | 4.020 |  | schematic | delay |
| decision_time (own row) | at most 2.3 ns | 0.434 | 0.797 | 0.315 | schematic | delay |
| decision_window (own row), 45 % clock duty | at least 0.5 ns | 1.758 | 1.204 | 2.034 | schematic | delay |
| dac_dnl, 20 samples | at most 0.5 LSB | 0.139 |  |  | extracted array | weights (sar_capdac) |
| dac_dnl_extremes (own row), 20 samples | at most 0.5 LSB |  | 0.136 | 0.143 | extracted array | weights (sar_capdac) |
| top_plate_parasitic_p / _n (own rows) | at most 100 fF | 79.46 / 79.82 | 79.46 / 79.82 | 79.46 / 79.82 | extracted array | weights (sar_capdac) |
| top_plate_balance (own row) | at most 2 % | 0.444 | 0.447 | 0.444 | extracted array | weights (sar_capdac) |
| logic_failures | 0 | 0 |  |  | RTL in the model | logic |
| logic_reset | 0 | 0 |  |  | RTL | logic |
| flow_setup_slack, slow and fast Liberty | at least 0 ns | 0.0860 |  |  | routed logic | flow |
| flow_hold_slack, slow and fast Liberty | at least 0 ns | 0.1224 |  |  | routed logic | flow |
| flow_violations | 0 | 0 |  |  | routed logic | flow |
| flow_dac_clock_to_output (own row), slow Liberty | at most 0.8 ns | 0.680 |  |  | routed logic | flow |

Other figures from the same runs: the fitted full scale lies within 0.18 % of 2 (VREFP - VREFN) in
every adc run (fs_fit_v against vfs_v), the aperture delay is 0.99 ns at tt, 1.43 ns at ss_cold and 0.89 ns
at ff_hot (high range), the main followers' output resistance is 164 / 148 / 195 ohm (VREFP at tt / ss_cold / ff_hot, loops
bench) and VREF draws at most 8.2 uA (trim bench). At tt, high range, the analog part draws 0.082 mW from VDD
and 3.263 mW from VDDH, and the routed logic 0.320 mW from VDD (adc bench, flow). The routed logic's
clock-to-output delays at the loads that each output drives are 0.64 to 0.68 ns at the slow Liberty, 0.43 to
0.45 ns at the typical and 0.29 to 0.31 ns at the fast (build/flow/logic_delays.inc, benches/README.md). The corner crossings below add four more points of the
specification's ranges.

## Drawn capacitor array

sar_capdac holds both binary-weighted arrays, P and N, as one array of 2 x 128 cap_cmim units of 2.0 x 2.0 um
in a 16 x 16 core, with a ring of 68 dummy units and a VSS ring with its substrate tie around it. The columns
alternate in pairs (P N N P), every bit of each side is point-symmetric about the centre, and the smallest bit
and the terminating unit of each side form one mirrored pair. Each column's top plates meet on a TopMetal1
strip over the column, each side's strips on a TopMetal2 bus, and every bit line runs on Metal3 between the
columns under a grounded Metal4 cover. The array measures 145.6 x 115.8 um. scripts/draw_capdac.py draws it
with the kit's cmim PCell (`make layout`, build/layout/sar_capdac.gds, never committed), and doc/layout.md
gives the floor plan, the layer use, the ports and the extracted figures.

![sar_capdac](doc/sar_capdac.png)

From the `signoff run signoff/sar_capdac.toml` of the CI run below (extracted layout, Magic, capacitance
only), which ended SIGNOFF PASS:

| Check or row | Limit | Figure |
|---|---|---|
| DRC, the kit's deck | no marker | no marker |
| LVS against spice/sar_capdac.spice (written by scripts/gen_capdac.py) | match | match |
| dac_dnl, 20 fixed-seed samples, tt | at most 0.5 LSB | 0.139 LSB (sample 10) |
| dac_dnl_extremes (own row), 20 samples at ss_cold and at ff_hot | at most 0.5 LSB | 0.136 LSB (ss_cold), 0.143 LSB (ff_hot) |
| top_plate_parasitic_p / _n (own rows), worst corner | at most 100 fF | 79.46 / 79.82 fF |
| top_plate_balance (own row), worst corner | at most 2 % | 0.447 % (ss_cold) |
| planted fault tests/faults/capdac_central_cover.patch (the ground cover over the central channel's bit lines left out) | caught | caught by top_plate_balance |

The own latch-up and wide-metal rules (scripts/own_rules.py, `make rules`, part of the test command) found no
marker on the drawn array in the same run: LU.b had no N+ area outside a well to judge (0 areas checked, the
array holds no N+ active), and the wide-metal rules checked 1 wide Metal1 shape, 518 wide Metal2 to Metal5
shapes (1 of them wider than 10 um) and no TopMetal2 shape wider than 5 um. signoff's analog configurations
take no own deck, so these rules run from the Makefile (signoff/pending, own_rules_deck).

## Dual macro

arorangesar_dual (spice/arorangesar_dual.spice) is the converter twice, for the I and Q paths, on one set of
reference drivers. Channels A (I) and B (Q) each have their own sampling network, capacitor array and
comparator with its buffers. They share ref_bias, ref_ladder, the three reference followers, the clock buffer,
sar_delay, which clocks both comparators, and one block of SAR logic (rtl/sar_logic_dual.sv). That block holds
one reset synchroniser and one state counter for two SAR registers, so both channels sample on the same edge,
decide in the same clocks and end together, and RST_N can never leave them a clock apart. It is built from the
same two modules as the single logic (rtl/sar_sequencer.sv and rtl/sar_register.sv) and routed by the same
flow script into build/flow_dual.

Both channels take charge from VREFP and give it to VREFN at every DAC step, whatever their decisions, so
their kicks on the shared lines always add. VREFP and VREFN therefore run at 400 uA each in the dual, against
300 uA in the single macro, while VCM keeps its 100 uA because its kicks reach both top plates alike
(ref_follower's main_fingers and sink_fingers, benches/README.md). At the single macro's 300 uA the fast,
hot, low-supply crossing missed its settling by more than three times (doc/failures.md).

| Pin | Direction | Description |
|---|---|---|
| VINAP, VINAN | in | Input of channel A (I), as VINP and VINN of the single macro |
| VINBP, VINBN | in | Input of channel B (Q), the same |
| VREF, IBIAS, CLK, RST_N, RANGE, TRIMH[3:0], TRIML[3:0] | in | As the single macro, one of each for both channels |
| DOUTA, DOUTB | out | Serial data of each channel, MSB first, both on the same rising CLK edges |
| EOC | out | As the single macro, for both channels, which always end on the same clock |
| VDD, VSS, VDDH | supply | As the single macro |

The timing is that of the single macro: both channels track in the same four clocks, sample on the same
edge (their sampling instants agree to within 0.1 fs in every dual run, because both take TRK_TOP through
equal level shifters), and shift their words out on DOUTA and DOUTB in step after the one EOC.

Its rows, from the CI run of this landing (2026-12-26, `signoff run signoff/arorangesar.toml`, bench dual) and
from `make dual` (2026-12-26, benches/README.md), all on the blocks' schematics with both capacitor arrays
extracted and the routed dual logic's delays, ramps and power:

| Row | Limit | Figure | Run |
|---|---|---|---|
| dual_ref_settle, tt, high range | at most 0.5 LSB | 0.078 | CI, dual bench, 3 samples a channel |
| dual_ref_settle_fast, ff_hot, low range | at most 0.5 LSB | 0.141 | CI, dual bench |
| dual_eoc_missed, both runs | 0 | 0 / 0 | CI, dual bench |
| dual_power, tt, high range | at most 5.0 mW | 4.95 | CI, dual bench |
| code error A / B, 8 samples a channel, tt, high range | at most 1 LSB | 1 / 1 | `make dual` |
| code error A / B, every corner and range | at most 2 LSB | at most 1 / 1 | `make dual` |
| eoc_missed and ref_settle, every corner and range | 0 and at most 0.5 LSB | 0 and at most 0.148 | `make dual` |
| dual_logic_failures, dual_logic_reset, dual_logic_lockstep | 0 | 0, 0, 0 | CI, logic bench (RTL) |
| dual_flow setup / hold slack, route violations | at least 0 ns, 0 | 0.0469 / 0.1235 ns, 0 | CI, flow_dual bench (routed logic) |
| dual_flow_dac_clock_to_output, slow Liberty | at most 0.8 ns | 0.7172 ns | CI, flow_dual bench (routed logic) |

The pair draws 4.95 mW at tt, 10 MS/s, high range (CI run, dual bench), against 3.67 mW for one
channel (adc bench of the same run) and 7.33 mW for two separate macros:

| Rail | One channel (arorangesar) | arorangesar_dual | Two arorangesar macros |
|---|---|---|---|
| VDDH, 3.3 V (followers and bias, level shifters, switch decode) | 3.263 mW | 4.337 mW | 6.527 mW |
| VDD, 1.2 V (comparators, delay line, clock buffer) | 0.082 mW | 0.106 mW | 0.164 mW |
| VDD, 1.2 V (routed SAR logic, typical Liberty) | 0.320 mW | 0.503 mW | 0.641 mW |
| total | 3.67 mW | 4.95 mW | 7.33 mW |

The shared followers carry 400 uA on VREFP and VREFN in place of two macros' 2 x 300 uA and one VCM driver in
place of two. The routed dual logic's power is the typical Liberty's figure at 120 MHz, as for the single macro.

A channel driven beyond full scale leaves the other alone. In the over-range record of `make dual` (tt, high
range), channel A at 110 % of full scale clipped its 2 samples beyond the range at the rails with no wrapped
code, and channel B at 87 % beside it kept a code error of 1 LSB, with VREFP - VREFN within 0.078 LSB of its
settled value against 0.077 LSB without over-range, because a clipped channel switches its capacitors as a
full-scale one does.

## Corners

Beside the three sign-off corners, every block's bench ran once at four crossings of the specification's
ranges: slow_cold (ss, -40 C, 1.08 V, VDDH 3.0 V, wcs passives), fast_hot_low_supply (ff, 125 C, 1.08 V,
VDDH 3.0 V, bcs), slow_mos_fast_passives (ss, -40 C, 1.08 V, VDDH 3.0 V, bcs) and fast_mos_slow_passives (ff,
125 C, 1.32 V, VDDH 3.6 V, wcs). Every row was met at every crossing and no block stopped working. The worst
figure of each row over both ranges comes from `signoff sim benches/crossings.toml`, on the schematic of the
blocks with the extracted array wherever the array appears (weights, loops, startup, sampler, adc). The delay
and comparator_noise rows are from runs of 2026-12-25 on this landing's circuit (the comparator clock held
during tracking, a 45 % clock in the delay bench). The sampler and adc rows are from runs of 2026-12-25 on
the circuit before this landing, with the kit buffers behind the logic's bridges, trtol 2 and the comparator
firing in every clock, and were not run again (only the adc run of fast_hot_low_supply, low range, on the
routed output ramps: ref_settle 0.234 LSB). The others are from runs of 2026-12-24, whose blocks no landing
since changed. doc/corners.md gives each block and range, the run options and the findings:

| Row (limit) | slow_cold | fast_hot_low_supply | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| td_window (2.8 to 4.3 ns, floor 3.4 ns on slow MOS) | 4.020 | 2.912 | 4.006 | 3.328 |
| decision_time (at most 2.3 ns) | 0.797 | 0.401 | 0.769 | 0.329 |
| decision_window, 45 % duty (at least 0.5 ns) | 1.204 | 2.329 | 1.241 | 2.023 |
| comparator_noise, estimate from .noise, input pair only, without the reset noise of the comparator's internal nodes (at most 500 uV) | 108.5 | 287.5 | 114.5 | 274.4 |
| comparator offset sigma, 5 samples (at most 5 mV) | 1.90 | 2.10 | 1.92 | 1.98 |
| loop_phase_margin (at least 45 deg) | 73.1 | 76.4 | 70.9 | 76.9 |
| startup_time (at most 20 us) | 4.66 | 4.29 | 4.30 | 4.58 |
| vfs_trim, 5 samples (at most 3 %) | 0.42 | 1.09 | 0.47 | 0.50 |
| dac_dnl, 20 samples, extracted (at most 0.5 LSB) | 0.134 | 0.140 | 0.140 | 0.134 |
| top_plate_balance, extracted (at most 2 %) | 0.455 | 0.462 | 0.461 | 0.467 |
| track_error (at most 0.5 LSB) | 0.408 | 0.450 | 0.364 | 0.458 |
| code_error (at most 2 LSB) | 1 | 1 | 1 | 1 |
| eoc_missed (0) | 0 | 0 | 0 | 0 |
| ref_settle (at most 0.5 LSB) | 0.024 | 0.263 | 0.031 | 0.240 |

fast_hot_low_supply is the crossing where the deck pairs the slow Liberty's logic delays with the shortest
t_d. With the first routed logic its ref_settle reached 0.555 LSB, and it was met once the logic's clock tree
lost its root buffer and the HI and LO level shifters were made faster (doc/failures.md). The offset and trim
rows ran 5 of sign-off's 20 samples at each crossing. The narrowest margins are the track error at
fast_mos_slow_passives (0.042 LSB) and t_d at fast_hot_low_supply (0.112 ns above its window's floor of
2.8 ns).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | in | Input, common mode 0.6 V, driven through 100 ohm per side |
| VREF | in | Reference voltage, 1.2 V, draws at most 12 uA |
| IBIAS | in | Bias current, 10 uA into the pin |
| CLK | in | 120 MHz clock, 45 to 55 % duty |
| RST_N | in | Reset, active low, asserted asynchronously and released on a CLK edge |
| RANGE | in | 1 selects VFS = 0.9 V, 0 selects VFS = 0.45 V |
| TRIMH[3:0], TRIML[3:0] | in | VFS trim word of each range, two's complement, 0 is nominal, about 1 % of VFS a step |
| DOUT | out | Serial data, MSB first, changes on the rising CLK edge |
| EOC | out | High for one clock, the clock before the first bit of a word |
| VDD, VSS | supply | Core, 1.08 to 1.32 V |
| VDDH | supply | Reference drivers and capacitor-side switches, 3.0 to 3.6 V |

## Running it

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the
specification on the project's benches and on the drawn array's DRC, LVS and extraction, and prints a
verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending. The project also needs ngspice 45 with Verilator (for d_cosim), Icarus Verilog 13
(the real-number model and the logic's benches), OpenROAD-flow-scripts with Yosys and OpenROAD under FLOW_HOME
(the SAR logic's flow), KLayout with the IHP SG13G2 kit under PDK_ROOT (the drawn array), Python 3 with NumPy
and KLayout's Python module, make, patch and g++. `.ci/run` installs the last five when they are missing. The
datasheet's plots (scripts/datasheet_plots.py) also need matplotlib, which CI does not use.

Run the converter at typical, high range (it builds the SAR logic for d_cosim and draws the array first):

    make adc

Run the tests, which build everything (the d_cosim library, the array's netlist check and layout, and the
SAR logic's OpenROAD flow into build/flow), lint the RTL, test the measurement and rule code, run the own
latch-up and wide-metal rules on the drawn array, and then run `signoff run` whole on
signoff/sar_capdac.toml (the drawn array) and on signoff/arorangesar.toml (the converter, the model, the
logic and the flow):

    make test

`.ci/run` installs what is missing and then runs this command. It ends with SIGNOFF PASS for sar_capdac and
SIGNOFF OPEN for arorangesar, whose only failing row (gate_overshoot) stands in signoff/pending. On a clean
clone of this landing's code with an empty HOME, on 8 cores (2026-12-26, 17:15), it took 52.3 minutes and
357.6 CPU-minutes (user and sys), over its aims of 30 minutes and 150 CPU-minutes: the six whole-converter
runs of the adc bench took 37.3 to 42.7 CPU-minutes each in ngspice on Sparse and set the end of the run, with
the two dual runs started 23 minutes in beside them. The same deck took 38.5 minutes and 262.4 CPU-minutes
earlier that day. This stands in signoff/pending (ci_cpu_budget), and benches/README.md has the budget and
every measured run. On a machine with 2 cores the run would take about 179 minutes, beyond the 120 at which CI
stops.

Other targets, none of them in CI:

| Target | What it does |
|---|---|
| `make layout` | draws the array into build/layout/sar_capdac.gds (never committed) |
| `make flow` | the SAR logic through the stock OpenROAD flow at 120 MHz (scripts/flow.sh), with its reports, logic_delays.inc and logic_power.txt under build/flow (also part of `make all`) |
| `make rules` | the own LU.b and wide-metal rules on the drawn array (also part of `make test`) |
| `make records` | five records of the whole converter (the 24-sample record at 95 % of full scale, a small input, one near Nyquist, one at 108 % of full scale and one with a 45 % clock duty) at ss_cold and ff_hot, both ranges, extracted array; RECORDS_JOBS (8) and RECORDS_OUT (build/records) set the cores and the folder (benches/README.md) |
| `make dual` | arorangesar_dual's eight-sample quadrature record at tt, ss_cold and ff_hot in both ranges, and one record with channel A at 110 % of full scale at tt, high range, extracted arrays; DUAL_JOBS (6) and DUAL_OUT (build/dual) set the cores and the folder (benches/README.md) |
| `make crossings` | every block's shortest bench at the four crossings of the specification's ranges (doc/corners.md) |
| `make stress-saves` | runs the stress bench at tt and writes benches/stress_saves.inc again from its flattened netlist, needed whenever the macro's devices change |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One hand-written block a file, spice/arorangesar.spice, the top level, and spice/arorangesar_dual.spice, the dual macro's. sar_capdac.spice is written by scripts/gen_capdac.py |
| rtl/ | sar_sequencer.sv and sar_register.sv, from which sar_logic.sv (one channel) and sar_logic_dual.sv (two) are built, and their d_cosim wrappers |
| model/ | arorangesar_model.sv, the real-number model of the converter around rtl/sar_logic.sv |
| constraints/ | sar_logic.sdc and sar_logic_dual.sdc, the SAR logic's timing constraints at 120 MHz with the loads of its outputs |
| benches/ | ngspice decks, the adc bench, the trim search, the model, logic and flow benches and their testbenches |
| scripts/ | The adc and weights benches' measurements, the spectrum measurement, the model's block runs, the flow script and its report reader, the capacitor array's netlist generator (gen_capdac.py) and layout script (draw_capdac.py), the own rules (own_rules.py) and the datasheet's plots |
| tests/ | Tests of the measurement, report and rule code, their cases in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | The configurations of the converter and of the drawn array, the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures, the array's layout (layout.md, sar_capdac.png), the corner crossings (corners.md) and the datasheet's plots (plots/) |

## Open items

signoff/pending lists every row still open, each with its reason: the own rules that signoff's analog
configurations cannot take, the whole-converter run time and with it the CPU time of the whole CI run, the
gate kicks beyond the rails in the switch decode (gate_overshoot), and a "timestep too small" stop of the
converter deck whose failing element is not named: on KLU it stopped 3 of 53 whole-converter runs, one of
them a CI run, and on Sparse 1.3, which the decks now use, 1 of 43 (the small record at ff_hot, high range,
which stopped on KLU too, while the other 26 runs of `make records` and `make dual` and the 16 of two CI runs
ended; doc/failures.md, benches/README.md). The run-time rows and gate_overshoot are out of reach after the recorded attempts in
doc/failures.md and stand as unmet with their best figures. The stress bench also prints the largest junction
forward bias of any device, an own stretch row against 0.3 V, which the floating stack nodes of the switch
decode miss at about 0.5 V (doc/failures.md). Only the capacitor array is drawn. The other blocks are
schematics with estimated wire loads.
