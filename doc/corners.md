# Corner crossings

The three sign-off corners move process, supplies, temperature and passives together: tt, ss_cold (ss, -40 C,
1.08 V, VDDH 3.0 V, passives wcs) and ff_hot (ff, 125 C, 1.32 V, VDDH 3.6 V, passives bcs). The specification's
ranges (VDD 1.08 to 1.32 V, VDDH 3.0 to 3.6 V, -40 to 125 C) also allow points where these pull apart, and a block
can be worst at one of them. Before the corners count as closed, each block's shortest bench is run once at the
following four crossings, outside CI. "Passives" sets the kit's res, cap and hbt corners together.

| Crossing | Process | Temp | VDD | VDDH | Passives | What it presses on |
|---|---|---|---|---|---|---|
| slow_cold | ss | -40 C | 1.08 V | 3.0 V | wcs | The slowest delay chain, comparator decision and switch drive. This is the ss_cold corner itself, repeated so that every block has a row at each crossing |
| fast_hot_low_supply | ff | 125 C | 1.08 V | 3.0 V | bcs | The shortest t_d, because the ramps of sar_delay's starved stages end near VDD/2 and run fastest on fast MOS. The comparator integrates for the shortest time while hot, and the followers' gm is at its lowest. The ladder's thin-oxide switches run hot on the lowest VDD |
| slow_mos_fast_passives | ss | -40 C | 1.08 V | 3.0 V | bcs | The reference loops, whose dominant pole is a MIM gate capacitor. At bcs that capacitor is smallest and the crossover is highest, while slow MOS put the other poles lowest. The DAC units are smallest too, so fixed wiring weighs most in the DNL |
| fast_mos_slow_passives | ff | 125 C | 1.32 V | 3.6 V | wcs | Fast hot MOS at the highest supplies against the largest MIM. The comparator's integration window is shortest and its supply current highest, and the followers run hot with their largest gate capacitor, so their loops cross over lowest |

The hbt corner changes nothing here, because the macro holds no bipolar device.

The crossing runs in the tables below were made before the SAR logic was routed, while the logic's outputs
reached the level shifters through 0.1 ns bridges. The converter now carries the routed clock-to-output
delays (0.32 to 0.72 ns, benches/logic_timing.inc), and its adc runs at the crossings with them are in the
section "With the routed logic delays" at the end. The other benches do not hold the logic and are
unchanged.

## Running the crossings

`make crossings` runs every bench below at all four crossings and writes its results under build/crossings
(set CROSSINGS_OUT to write elsewhere). The target needs the drawn array, so it makes `layout` first, and it
runs every bench before it fails on any miss. It needs about four CPU-hours, most of them in the eight adc
runs, which is about two hours on two cores.

The configuration is benches/crossings.toml. It is kept out of signoff/ because CI runs every configuration
there. It stands alone, of kind models for ihp-sg13g2, with the four crossings as its only corners, the same
[library] cells and schematics as the sign-off configuration, the drawn sar_capdac, and copies of the bench
entries and of the rows that judge them, with the specification's limits. `signoff validate` accepts it and
`signoff sim` runs it from the project's root without including the locked limits. Including them would bring
in the three sign-off corners and the rows of the model, logic and flow benches, which this file does not run,
and `signoff lock` passes without the include. The rows differ from the sign-off ones in three places:

- The t_d floor of 3.4 ns is held at both slow-MOS crossings, where the sign-off row holds it at ss_cold.
- The mismatch rows name all four crossings. Without corners, mismatch would be drawn at a typical corner,
  which this file does not have.
- The rows of the weights bench give a reason that VDD does not enter, because the array has no supply.

Every figure comes from the schematic of the blocks, with estimated wire loads, and from the extracted layout
of sar_capdac (Magic, capacitance only) wherever the array appears, which is in the weights, loops, startup,
sampler and adc benches. The target never passes `--corner`, because that option replaces each row's own corners, and the t_d
floor would then be judged at the fast crossings too.

## Results

Five runs of `signoff sim benches/crossings.toml`, with the layout already built. The first three came from
one `make crossings` on 2026-12-24, the sampler run was added that day when the sampling network had
settled, and the adc run on 2026-12-25 with the deck's final integration settings (gear at reltol = 1e-3, trtol 2).
The sampler run used the sampler deck at the project's reltol = 1e-4, before that deck moved to 1e-3, which
moved track_error at tt by 0.0007 LSB (benches/README.md):

| Run | Benches | Options |
|---|---|---|
| blocks | delay comparator_noise loops startup | `-j 2` |
| mismatch | comparator_offset trim | `--samples 5 -j 2` (fixed seeds 1 to 5) |
| weights | weights | `-j 2` (20 fixed-seed samples, as in dac_dnl) |
| sampler | sampler | `-j 4`, both ranges |
| adc | adc | `-j 8`, both ranges, 16 conversions as in sign-off, judged again as below |

The adc runs went to 1.82 us and were judged on conversions 2 to 17. The deck now judges the record from the
first conversion after reset (conversions 1 to 16) and stops at 1.70 us, two clocks after the record's last
word. Up to 1.70 us the two stop times give nearly the same run: on the tt runs of two CI runs, one with each,
VREFP and VREFN differed by at most 41 uV and the VDD current by 1.9 uA at any instant. The adc rows below
are the waveforms of the crossing runs judged again by this post script (scripts/adc_post.py); on
the old record they gave the same code error and EOC figures and ref_settle 0.017 / 0.017 (slow_cold), 0.146
/ 0.172, 0.019 / 0.019 and 0.207 / 0.239 LSB (high / low range).

Every row was met at every crossing and no block stopped working, so no crossing was added to the sign-off
rows. In the reference rows, three values stand for VREFP / VREFN / VCM.

| Block | Bench | Crossing | Range | Judged figures (limit) | Other figures | Status | Run |
|---|---|---|---|---|---|---|---|
| sar_delay | delay | slow_cold | | t_d 3.946 ns (2.8 to 4.3 ns, floor 3.4 ns) | | met | blocks |
| sar_delay | delay | fast_hot_low_supply | | t_d 2.905 ns (2.8 to 4.3 ns) | | met | blocks |
| sar_delay | delay | slow_mos_fast_passives | | t_d 3.917 ns (2.8 to 4.3 ns, floor 3.4 ns) | | met | blocks |
| sar_delay | delay | fast_mos_slow_passives | | t_d 3.353 ns (2.8 to 4.3 ns) | | met | blocks |
| sar_comparator | delay, comparator_noise, comparator_offset | slow_cold | | decision 0.908 ns (at most 2.3 ns), noise (input pair only, without the reset noise of the comparator's internal nodes) 96.9 uV (at most 500 uV), offset sigma 1.90 mV of 5 samples (at most 5 mV) | integration window 561 ps, VDD power 41 uW, offsets -1.23 to 3.61 mV | met | blocks, mismatch |
| sar_comparator | delay, comparator_noise, comparator_offset | fast_hot_low_supply | | decision 0.482 ns, noise (input pair only, without the reset noise of the comparator's internal nodes) 257.5 uV, offset sigma 2.10 mV | integration window 219 ps, VDD power 53 uW, offsets -0.14 to 5.27 mV | met | blocks, mismatch |
| sar_comparator | delay, comparator_noise, comparator_offset | slow_mos_fast_passives | | decision 0.882 ns, noise (input pair only, without the reset noise of the comparator's internal nodes) 102.1 uV, offset sigma 1.92 mV | integration window 525 ps, VDD power 39 uW, offsets -1.20 to 3.70 mV | met | blocks, mismatch |
| sar_comparator | delay, comparator_noise, comparator_offset | fast_mos_slow_passives | | decision 0.379 ns, noise (input pair only, without the reset noise of the comparator's internal nodes) 227.8 uV, offset sigma 1.98 mV | integration window 167 ps, VDD power 98 uW, offsets -0.36 to 4.73 mV | met | blocks, mismatch |
| ref_bias, ref_ladder, ref_follower | loops, startup, trim | slow_cold | high | phase margin 77.8 / 81.8 / 85.7 deg (at least 45), settling 4.61 us (at most 20 us), VFS error 0.42 % worst of 5 (at most 3 %) | amplifier gain 84.6 / 83.9 / 80.1 dB, Rout 148 / 149 / 309 ohm | met | blocks, mismatch |
| ref_bias, ref_ladder, ref_follower | loops, startup, trim | slow_cold | low | phase margin 73.1 / 77.9 / 84.6 deg, settling 4.66 us, VFS error 0.42 % | amplifier gain 84.7 / 84.3 / 80.1 dB, Rout 148 / 149 / 309 ohm | met | blocks, mismatch |
| ref_bias, ref_ladder, ref_follower | loops, startup, trim | fast_hot_low_supply | high | phase margin 79.2 / 82.5 / 86.0 deg, settling 4.18 us, VFS error 0.39 % | amplifier gain 76.3 / 72.5 / 73.4 dB, Rout 196 / 197 / 442 ohm | met | blocks, mismatch |
| ref_bias, ref_ladder, ref_follower | loops, startup, trim | fast_hot_low_supply | low | phase margin 76.4 / 80.2 / 85.3 deg, settling 4.29 us, VFS error 1.09 % | amplifier gain 76.0 / 74.4 / 73.4 dB, Rout 197 / 197 / 442 ohm, settled VCM 0.6033 V | met | blocks, mismatch |
| ref_bias, ref_ladder, ref_follower | loops, startup, trim | slow_mos_fast_passives | high | phase margin 76.1 / 80.8 / 85.2 deg, settling 4.27 us, VFS error 0.47 % | amplifier gain 84.6 / 83.9 / 80.1 dB, Rout 148 / 149 / 309 ohm | met | blocks, mismatch |
| ref_bias, ref_ladder, ref_follower | loops, startup, trim | slow_mos_fast_passives | low | phase margin 70.9 / 76.5 / 84.1 deg, settling 4.30 us, VFS error 0.46 % | amplifier gain 84.7 / 84.3 / 80.1 dB, Rout 148 / 149 / 309 ohm, VREFP crossover 1.87 MHz | met | blocks, mismatch |
| ref_bias, ref_ladder, ref_follower | loops, startup, trim | fast_mos_slow_passives | high | phase margin 79.9 / 83.8 / 86.4 deg, settling 4.44 us, VFS error 0.44 % | amplifier gain 76.7 / 72.4 / 73.6 dB, Rout 195 / 194 / 439 ohm | met | blocks, mismatch |
| ref_bias, ref_ladder, ref_follower | loops, startup, trim | fast_mos_slow_passives | low | phase margin 76.9 / 81.9 / 85.6 deg, settling 4.58 us, VFS error 0.50 % | amplifier gain 76.2 / 74.4 / 73.6 dB, Rout 195 / 195 / 439 ohm | met | blocks, mismatch |
| sar_capdac (extracted) | weights | slow_cold | | DNL 0.134 LSB worst of 20 (at most 0.5), top-plate parasitic 79.45 / 79.81 fF (at most 100 fF), balance 0.455 % (at most 2 %) | TOPP total 1006 fF | met | weights |
| sar_capdac (extracted) | weights | fast_hot_low_supply | | DNL 0.140 LSB, parasitic 79.45 / 79.82 fF, balance 0.462 % | TOPP total 853 fF | met | weights |
| sar_capdac (extracted) | weights | slow_mos_fast_passives | | DNL 0.140 LSB, parasitic 79.45 / 79.82 fF, balance 0.461 % | TOPP total 853 fF | met | weights |
| sar_capdac (extracted) | weights | fast_mos_slow_passives | | DNL 0.134 LSB, parasitic 79.45 / 79.82 fF, balance 0.467 % | TOPP total 1007 fF | met | weights |
| sar_sampler, sar_dacsw, sar_lvlshift, sar_capdac (extracted), loaded by sar_comparator | sampler | slow_cold | high | track error 0.393 LSB (at most 0.5) | level-shifter delay 0.559 ns, input switches open 0.449 ns after the top plate, MSB Ron·C 0.057 / 0.046 / 0.050 ns (VREFP / VREFN / VCM), attenuation 0.836 | met | sampler |
| sar_sampler, sar_dacsw, sar_lvlshift, sar_capdac (extracted), loaded by sar_comparator | sampler | slow_cold | low | track error 0.407 LSB (at most 0.5) | level-shifter delay 0.559 ns, input switches open 0.449 ns after the top plate, MSB Ron·C 0.053 / 0.048 / 0.050 ns (VREFP / VREFN / VCM), attenuation 0.836 | met | sampler |
| sar_sampler, sar_dacsw, sar_lvlshift, sar_capdac (extracted), loaded by sar_comparator | sampler | fast_hot_low_supply | high | track error 0.434 LSB (at most 0.5) | level-shifter delay 0.496 ns, input switches open 0.549 ns after the top plate, MSB Ron·C 0.093 / 0.074 / 0.082 ns (VREFP / VREFN / VCM), attenuation 0.809 | met | sampler |
| sar_sampler, sar_dacsw, sar_lvlshift, sar_capdac (extracted), loaded by sar_comparator | sampler | fast_hot_low_supply | low | track error 0.451 LSB (at most 0.5) | level-shifter delay 0.496 ns, input switches open 0.549 ns after the top plate, MSB Ron·C 0.087 / 0.078 / 0.082 ns (VREFP / VREFN / VCM), attenuation 0.809 | met | sampler |
| sar_sampler, sar_dacsw, sar_lvlshift, sar_capdac (extracted), loaded by sar_comparator | sampler | slow_mos_fast_passives | high | track error 0.350 LSB (at most 0.5) | level-shifter delay 0.557 ns, input switches open 0.452 ns after the top plate, MSB Ron·C 0.057 / 0.046 / 0.050 ns (VREFP / VREFN / VCM), attenuation 0.811 | met | sampler |
| sar_sampler, sar_dacsw, sar_lvlshift, sar_capdac (extracted), loaded by sar_comparator | sampler | slow_mos_fast_passives | low | track error 0.366 LSB (at most 0.5) | level-shifter delay 0.557 ns, input switches open 0.452 ns after the top plate, MSB Ron·C 0.053 / 0.048 / 0.050 ns (VREFP / VREFN / VCM), attenuation 0.811 | met | sampler |
| sar_sampler, sar_dacsw, sar_lvlshift, sar_capdac (extracted), loaded by sar_comparator | sampler | fast_mos_slow_passives | high | track error 0.438 LSB (at most 0.5) | level-shifter delay 0.393 ns, input switches open 0.463 ns after the top plate, MSB Ron·C 0.073 / 0.063 / 0.067 ns (VREFP / VREFN / VCM), attenuation 0.835 | met | sampler |
| sar_sampler, sar_dacsw, sar_lvlshift, sar_capdac (extracted), loaded by sar_comparator | sampler | fast_mos_slow_passives | low | track error 0.459 LSB (at most 0.5) | level-shifter delay 0.393 ns, input switches open 0.463 ns after the top plate, MSB Ron·C 0.070 / 0.065 / 0.067 ns (VREFP / VREFN / VCM), attenuation 0.835 | met | sampler |
| whole converter (extracted array) | adc | slow_cold | high | code error 1 LSB (at most 2), EOC missed 0 (0), ref_settle 0.024 LSB (at most 0.5) | power 3.060 mW (with the logic's 0.15 mW budget), aperture 1.051 ns, fitted full scale 0.8987 V against VFS 0.8987 V | met | adc |
| whole converter (extracted array) | adc | slow_cold | low | code error 1 LSB (at most 2), EOC missed 0 (0), ref_settle 0.020 LSB (at most 0.5) | power 3.064 mW (with the logic's 0.15 mW budget), aperture 1.052 ns, fitted full scale 0.4497 V against VFS 0.4497 V | met | adc |
| whole converter (extracted array) | adc | fast_hot_low_supply | high | code error 1 LSB (at most 2), EOC missed 0 (0), ref_settle 0.146 LSB (at most 0.5) | power 3.153 mW (with the logic's 0.15 mW budget), aperture 0.880 ns, fitted full scale 0.8995 V against VFS 0.8987 V | met | adc |
| whole converter (extracted array) | adc | fast_hot_low_supply | low | code error 1 LSB (at most 2), EOC missed 0 (0), ref_settle 0.172 LSB (at most 0.5) | power 3.158 mW (with the logic's 0.15 mW budget), aperture 0.880 ns, fitted full scale 0.4526 V against VFS 0.4524 V | met | adc |
| whole converter (extracted array) | adc | slow_mos_fast_passives | high | code error 1 LSB (at most 2), EOC missed 0 (0), ref_settle 0.031 LSB (at most 0.5) | power 3.056 mW (with the logic's 0.15 mW budget), aperture 1.045 ns, fitted full scale 0.8980 V against VFS 0.8983 V | met | adc |
| whole converter (extracted array) | adc | slow_mos_fast_passives | low | code error 1 LSB (at most 2), EOC missed 0 (0), ref_settle 0.028 LSB (at most 0.5) | power 3.059 mW (with the logic's 0.15 mW budget), aperture 1.046 ns, fitted full scale 0.4498 V against VFS 0.4498 V | met | adc |
| whole converter (extracted array) | adc | fast_mos_slow_passives | high | code error 1 LSB (at most 2), EOC missed 0 (0), ref_settle 0.207 LSB (at most 0.5) | power 3.929 mW (with the logic's 0.15 mW budget), aperture 0.743 ns, fitted full scale 0.8989 V against VFS 0.8982 V | met | adc |
| whole converter (extracted array) | adc | fast_mos_slow_passives | low | code error 1 LSB (at most 2), EOC missed 0 (0), ref_settle 0.239 LSB (at most 0.5) | power 3.933 mW (with the logic's 0.15 mW budget), aperture 0.744 ns, fitted full scale 0.4498 V against VFS 0.4494 V | met | adc |

In the sar_capdac rows the parasitic pair is TOPP / TOPN. The start-up runs also show that no thin-oxide
node rises above VDD at any crossing.

## Findings

**t_d at fast_hot_low_supply.** t_d is 2.905 ns, 0.105 ns above the bottom of its window and 0.43 ns shorter
than at ff_hot (3.333 ns, `signoff sim signoff/arorangesar.toml delay --corner tt,ss_cold,ff_hot` on
2026-12-24). The starved stages trip near VDD/2, so the lowest supply with fast MOS gives the shortest delay.
The rows of this bench hold, but this crossing also gives the DAC and the references the shortest time to
settle before the comparator fires, while the followers' Rout is near its hot value (196 ohm). ref_settle is
judged by the adc bench, and the adc run here gives 0.146 LSB (high range) and 0.172 LSB (low range), well
inside the limit and below the figures at fast_mos_slow_passives (0.207 and 0.239 LSB) and at ff_hot in
sign-off. The shorter t_d at the lowest supply does not make this the tightest crossing for settling; the
highest VDDH with fast hot MOS does.

**The adc deck at fast_mos_slow_passives.** The first adc run at this crossing, with the deck's trapezoidal
rule damped by xmu = 0.45, stopped at 14.08 ns in the high range ("timestep too small, trouble with node
vinp"), while CLKC rose in the first track phase. Scratch runs of the first 30 ns of the same
deck passed that point with gear, with backward Euler and with xmu = 0.3, so the stop came from the
integration rule. The decks now integrate with gear at reltol = 1e-3 and trtol 2 (doc/failures.md, benches/README.md), and the
runs in the table above use them. An earlier run of all eight with gear at trtol 1 met every row as well
(ref_settle 0.211 and 0.245 LSB here).

**Track error at fast_mos_slow_passives.** In the low range the track error reaches 0.459 LSB, 0.041 LSB
inside its limit, the smallest margin of any judged row at the crossings. This crossing puts the largest
MIM units (wcs) behind hot switches. The row holds, but little margin is left for the routed wiring of the
switches, which is still estimated.

**VFS in the low range at fast_hot_low_supply.** After the 27 C trim, VFS lies 0.64 to 0.67 % higher than at
fast_mos_slow_passives in every one of the five samples, and the worst sample reaches 1.09 % against 0.50 %.
The settled VCM of the untrimmed start-up run is 0.6033 V against 0.5997 V at slow_cold. The shift follows
VDD. The same trim run at this crossing with VDD raised to 1.32 V gives 0.52 % at worst, while VDDH raised to
3.6 V alone leaves 1.00 % (`signoff sim benches/crossings.toml trim --corner fast_hot_low_supply --samples 5
--at vdd=1.32`, and `--at vddh=3.6`, on 2026-12-24). The cause is the PMOS range switch at the top of
ref_ladder's string, which the low range holds off with its gate at VDD. Its source rests at 1.067 V, so at
VDD = 1.08 V the gate stands only 13 mV above it, and at 125 C on fast MOS it leaks past part of the 1600-unit
segment that the low range adds. A scratch operating point on the trim netlist of sample 1 at this crossing
moves VSETP from 0.7121 V to 0.7159 V and VSETCM from 0.5997 V to 0.6029 V when VDD drops from 1.32 V to
1.08 V. The row keeps 1.9 % of margin, but the switch has no gate overdrive to spare at the bottom of the
VDD range.

**Phase margin at slow_mos_fast_passives.** The lowest margin of any loop is 70.9 deg (VREFP, low range),
against 73.1 deg at slow_cold. The smaller MIM gate capacitor raises the VREFP crossover from 1.58 MHz to
1.87 MHz while slow MOS keep the non-dominant poles where they were.

**DAC linearity.** The crossings differ for the array only in the cap corner and the temperature. At bcs the
units are 16 % smaller while the wiring stays, so the worst DNL rises from 0.134 to 0.140 LSB.

## Not run

Every bench of the sign-off configuration that exists ran at the four crossings. The comparator offset and
VFS trim rows were judged on 5 fixed-seed samples at each crossing, against 20 in sign-off. Each adc run is
one record of 16 conversions, as in sign-off; the records of `make records` run at ss_cold and ff_hot
only (benches/README.md). The model, logic and flow rows have no bench yet and have no crossing runs. The stress bench came later and was not run at the crossings.

## With the routed logic delays

The deck picks the routed delays of the Liberty whose supply is the deck's VDD: the slow Liberty (ss, 1.08 V,
125 C) at 1.08 V, the typical at 1.2 V, and the longer of typical and fast at 1.32 V. At the sign-off corners
this is the pairing of ss_cold, tt and ff_hot. At fast_hot_low_supply it puts the slow Liberty's logic delay
on fast MOS at 125 C, where t_d is at its shortest, so the DAC has the least time to settle there.

With the first routed logic (0.69 to 0.72 ns at the slow Liberty), ref_settle missed its limit at that
crossing, 0.555 LSB in the low range, and the high-range run stopped with "timestep too small". With 10 aF
on every node (cshunt) the high-range run went to its end and gave 0.572 LSB. Two changes then took about 0.3 ns
off the path from CLK to the MSB switch gate (doc/failures.md): the logic's clock tree lost its root buffer,
which brought the slow Liberty's clock to output to 0.57 to 0.65 ns, and the HI and LO level shifters got a
stronger output stage. `signoff sim benches/crossings.toml adc` on 2026-12-25 with both, extracted array,
both ranges:

| Crossing | Range | code error (at most 2 LSB) | EOC missed (0) | ref_settle (at most 0.5 LSB) | aperture | power | Verdict |
|---|---|---|---|---|---|---|---|
| slow_cold | high / low | 1 / 0 | 0 / 0 | 0.024 / 0.020 | 1.600 ns | 3.269 / 3.273 mW | met |
| fast_hot_low_supply | high / low | 1 / 1 | 0 / 0 | 0.263 / 0.261 | 1.349 ns | 3.367 / 3.373 mW | met |
| slow_mos_fast_passives | high / low | 1 / 0 | 0 / 0 | 0.031 / 0.028 | 1.551 ns | 3.262 / 3.266 mW | met |
| fast_mos_slow_passives | high / low | 1 / 1 | 0 / 0 | 0.209 / 0.240 | 0.980 ns | 4.175 / 4.179 mW | met |

The delay and sampler benches ran again at the four crossings with the same changes, because the clock
tree's leaves now load CLKB and the level shifters drive the switch decode (`signoff sim
benches/crossings.toml delay sampler`, 2026-12-25):

| Row (limit) | slow_cold | fast_hot_low_supply | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| td_window (2.8 to 4.3 ns, floor 3.4 ns on slow MOS) | 3.975 | 2.915 | 3.941 | 3.367 |
| decision_time (at most 2.3 ns) | 0.909 | 0.482 | 0.882 | 0.379 |
| track_error, high / low range (at most 0.5 LSB) | 0.397 / 0.408 | 0.435 / 0.450 | 0.349 / 0.364 | 0.439 / 0.458 |

Every row was met at every crossing. The other benches of the table above were not run again, because
neither change touches the comparator, the references or the array.

## With the comparator clock held during tracking

sar_delay now holds CLKC low while TRK is high and squares its ramp up with two small stages before a NOR
driver (doc/failures.md, the timestep stop), and the delay bench runs with a 45 % clock, the shortest high
time that the macro takes. The delay and comparator_noise benches ran again at every crossing on that circuit
(`signoff sim benches/crossings.toml delay comparator_noise -j 2`, 2026-12-25, schematic). Every row was met.

| Crossing | t_d (ns) | Falling delay (ns) | CLKC high (ns) | Decision (ns) | Decision window (ns, at least 0.5) | Noise, input pair only, without the reset noise of the comparator's internal nodes (uV, at most 500) |
|---|---|---|---|---|---|---|
| slow_cold | 4.020 | 2.304 | 2.002 | 0.797 | 1.204 | 108.5 |
| fast_hot_low_supply | 2.912 | 1.917 | 2.731 | 0.401 | 2.329 | 287.5 |
| slow_mos_fast_passives | 4.006 | 2.293 | 2.009 | 0.769 | 1.241 | 114.5 |
| fast_mos_slow_passives | 3.328 | 1.953 | 2.354 | 0.329 | 2.023 | 274.4 |

The sampler, adc and comparator_offset benches were not run again at the crossings for this circuit, nor
with the SAR logic's routed output ramps in place of the kit buffers, except the adc run of
fast_hot_low_supply, low range, on the routed ramps before the clock change (ref_settle 0.234 LSB,
benches/README.md). Their rows above stand from the earlier circuit.
