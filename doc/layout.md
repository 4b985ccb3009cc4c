# Capacitor array layout

sar_capdac holds the two binary-weighted MIM arrays of the converter, P and N, drawn as one array of
2 × 128 unit capacitors in a 16 × 16 core inside a ring of 68 dummy units. Every unit is the kit's
cap_cmim PCell at 2.0 × 2.0 um (about 6.64 fF with its share of the top-plate strip), so that each unit
gets its own mismatch draw in simulation. scripts/draw_capdac.py places the units and draws the wiring
as straight boxes; `make layout` writes build/layout/sar_capdac.gds, which is never committed.

![sar_capdac](sar_capdac.png)

The picture is written by the same script (`klayout -zz -rd out=... -rd png=doc/sar_capdac.png -r
scripts/draw_capdac.py` with KLAYOUT_PATH set to the kit's klayout folder).

## Floor plan

The columns alternate in pairs, P N N P, four times across the core. Point reflection about the centre
maps every column onto a column of the same side, so each bit of each side is placed point-symmetric
about the centre and a linear gradient moves every bit of both sides alike. The two large bits fill
whole columns, and the four central columns hold the rest:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Side | P | N | N | P | P | N | N | P | P | N | N | P | P | N | N | P |
| Bit | 5 | 6 | 6 | 6 | 6 | 5 | mixed | mixed | mixed | mixed | 5 | 6 | 6 | 6 | 6 | 5 |

The mixed columns, top row first (D is the terminating unit):

```
row   6(N) 7(P) 8(P) 9(N)
 15    3    4    3    4
 14    3    4    3    4
 13    3    4    3    4
 12    3    4    3    4
 11    2    4    2    4
 10    2    4    2    4
  9    1    4    1    4
  8    0    4    D    4
  7    4    0    4    D
  6    4    1    4    1
  5    4    2    4    2
  4    4    2    4    2
  3    4    3    4    3
  2    4    3    4    3
  1    4    3    4    3
  0    4    3    4    3
```

B0 and BD of each side form one mirrored pair, and the small bits sit near the middle rows. N's mixed
column is P's upside down, so that across the gaps between columns 6 and 7 and between 8 and 9 no plate
faces a plate of the same bit on the other side, whose line moves the opposite way. Rows are 4.8 um
apart, which leaves 1.6 um between bottom plates. Between a P and an N column the plates are also 1.6 um
apart, and the edge columns stand 2.2 um from the dummies. Two columns of the same side stand 7.6 um
apart or more, so that no top-plate strip reaches the plates of the next column of its side. Every strip
then sees the other side's plates on one flank and nothing it would count as weight on the other, which
keeps the weight of a unit alike in every column and the two top-plate parasitics equal. The array
measures 145.6 × 115.8 um with its joins and ports.

## Layer use

| Layer | Use |
|---|---|
| MIM, Vmim | the unit capacitors (PCell) |
| Metal5 | bottom plates, 3.2 um square (PCell); tabs from the dummies to the ring |
| TopMetal1 | one 2.0 um strip over every column, covering the pads of its units; dummy top-plate fingers to the ring |
| TopMetal2 | one 2.0 um bus per side that ties its strips, TOPP over row 0 and TOPN over row 15 |
| Metal4 | a tap pad under each plate; grounded covers over the bit lines; the tracks that lead each bit's lines to its port |
| Metal3 | bit lines in the channels between columns, the stubs from the taps to them, and the ports |
| Metal1 to TopMetal1, Activ, pSD, Cont | the VSS ring with its p+ substrate tie |

The MIM's upper electrode is the top plate, so the lower plate on Metal5, with the larger parasitic to
the substrate, is the one that the switches drive. TopMetal1 cannot tie a side's strips together past
the dummy row, whose top pads sit on the strips' lines, so each side's strips meet on TopMetal2 over
the core's outer row instead.

Each plate is tapped through Via4 and Via3 under its own edge, and a Metal3 stub runs from there into
the channel beside the column, where the bit's line runs under a grounded Metal4 cover. A stub passes
under its own plate only, and the lines of a channel are ordered so that no stub crosses another bit's
line. Two columns of the same bit that face one channel share its line. Between rows, the top-plate
strips cross nothing but the substrate.

Every line runs down to the south edge, from its bit's topmost unit in that column. Beyond the ring it
drops through Via3 onto a 0.3 um Metal4 track, one track for each bit of each side, and the track runs on
to the bit's port slot, where the port leaves downwards on Metal3. P's tracks take the six levels nearest
the ring and N's the seven below them, 1.5 um apart, so that the two tracks of a bit, whose lines move in
opposite directions, never run side by side. Tracks of one side that do not overlap share a level.

The dummies have both plates on VSS through their Metal5 tabs and TopMetal1 fingers, and the covers
reach VSS through the Metal4 ring. The ring carries Metal1, Metal4, Metal5 and TopMetal1 all round,
Metal2 and Metal3 on the west and east sides only, and vias between all of them. The extracted netlist
holds the dummies as cap_cmim from VSS to VSS, and every shield, ring and substrate capacitance on VSS.

## Ports

Every bit line leaves at the south edge (y = -68.9 um, x from the core's centre). The edge is cut into
eight slots, one under each pair of columns 2i and 2i + 1, where no line comes down, and each slot holds
the two ports of one bit, 2.4 um apart, so that the bit's switch cell can sit right below them. The small
bits take the middle slots, next to the central channel that carries P's small-bit lines, and within a
pair the N port is the one farther from the centre.

| Slot | Columns | West port | x (um) | East port | x (um) |
|---|---|---|---|---|---|
| 0 | 0, 1 | BN5 | -59.1 | BP5 | -56.7 |
| 1 | 2, 3 | BN3 | -43.5 | BP3 | -41.1 |
| 2 | 4, 5 | BN1 | -27.9 | BP1 | -25.5 |
| 3 | 6, 7 | BN0 | -11.7 | BP0 | -9.3 |
| 4 | 8, 9 | BPD | 9.3 | BND | 11.7 |
| 5 | 10, 11 | BP2 | 25.5 | BN2 | 27.9 |
| 6 | 12, 13 | BP4 | 41.1 | BN4 | 43.5 |
| 7 | 14, 15 | BP6 | 56.7 | BN6 | 59.1 |

The bit lines are Metal3 ports. The other ports are:

| Port | Layer | Place |
|---|---|---|
| TOPP | TopMetal2 | east end of the bus over row 0 |
| TOPN | TopMetal2 | east end of the bus over row 15 |
| VSS | Metal1 | west side of the ring |

## Sign-off figures

All figures below come from the extracted layout (Magic, capacitance only). The rows are from
`signoff run signoff/sar_capdac.toml -j 2` of 2026-12-24, which ended SIGNOFF PASS with no DRC marker, an
LVS match and the planted cover fault caught. The ss_cold and ff_hot columns come from `signoff sim
signoff/sar_capdac.toml weights --corner C --samples 20 -j 2` on the same layout, run for each corner,
and agree with the run's dac_dnl_extremes row.

The weights bench drives one bit line at a time and reads the current into both top plates. Besides its
own top plate, every line couples a little to the other side's, and since the N capacitor of a bit moves
opposite to the P one, that coupling takes away from the step. The differential step of bit k, from which
the DNL is computed, is therefore

    C(BPk,TOPP)/Ctot_P - C(BNk,TOPP)/Ctot_P + C(BNk,TOPN)/Ctot_N - C(BPk,TOPN)/Ctot_N

where Ctot is the whole capacitance of a top plate.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| DNL, worst of 20 samples (LSB) | 0.139 | 0.136 | 0.143 | 0.5 |
| DNL without mismatch (LSB) | 0.043 | 0.040 | 0.048 | |
| DNL without mismatch, own weights alone (LSB) | 0.041 | 0.038 | 0.045 | |
| TOPP parasitic (fF) | 79.46 | 79.46 | 79.46 | 100 |
| TOPN parasitic (fF) | 79.82 | 79.82 | 79.82 | 100 |
| P/N parasitic difference (%) | 0.44 | 0.45 | 0.44 | 2 |

Weights, cross terms and bit-line capacitance at tt without mismatch, from the same run. The weight is
the capacitance from the bit line to its own top plate, and the cross term that to the other side's top
plate. The line total is everything at the port with the top plates held, units included. The wiring is
the line's extracted capacitance to everything but its own units, summed from the extracted netlist.

| Bit | P weight (fF) | BPk to TOPN (fF) | P line total (fF) | P wiring (fF) | N weight (fF) | BNk to TOPP (fF) | N line total (fF) | N wiring (fF) |
|---|---|---|---|---|---|---|---|---|
| 6 | 425.26 | 1.052 | 483.0 | 78.6 | 425.25 | 1.060 | 485.3 | 80.9 |
| 5 | 212.50 | 0.521 | 260.5 | 58.3 | 212.54 | 0.561 | 259.6 | 57.4 |
| 4 | 106.23 | 0.265 | 143.6 | 42.5 | 106.23 | 0.267 | 145.8 | 44.7 |
| 3 | 53.10 | 0.158 | 82.3 | 31.8 | 53.10 | 0.160 | 84.9 | 34.3 |
| 2 | 26.57 | 0.051 | 50.8 | 25.6 | 26.57 | 0.051 | 52.9 | 27.7 |
| 1 | 13.28 | 0.025 | 34.8 | 22.2 | 13.28 | 0.025 | 37.8 | 25.2 |
| 0 | 6.64 | 0.012 | 17.3 | 11.0 | 6.64 | 0.013 | 17.8 | 11.5 |
| D | 6.64 | 0.013 | 17.5 | 11.2 | 6.64 | 0.012 | 17.6 | 11.3 |

The cross terms take 0.19 to 0.30 % off each step at tt (the post script prints them as crossK_pct),
which moves the DNL without mismatch from 0.041 to 0.043 LSB. Each top plate holds 929.7 fF (P) and
930.1 fF (N) in all. Of BP6's 78.6 fF of wiring, 20.8 fF go to TOPP as part of the weight and 43.6 fF to
VSS, mostly from the plates over the substrate. These wire loads are well above the estimated ones of the
schematic (21.2 fF for a b6 line), so the reference kick grows with them.

The planted fault leaves out the cover over the central channel. TOPP then loses part of its parasitic,
and the difference reaches 3.5 % at every corner, which the top_plate_balance row catches.
