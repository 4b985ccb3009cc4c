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

B0 and BD of each side form one mirrored pair, and the small bits sit near the middle, where their
lines are shortest. Rows are 4.8 um apart, which leaves 1.6 um between bottom plates. Between a P and an
N column the plates are also 1.6 um apart, and the edge columns stand 2.2 um from the dummies. Two columns of the same side stand 7.6 um apart or more, so
that no top-plate strip reaches the plates of the next column of its side. Every strip then sees the
other side's plates on one flank and nothing it would count as weight on the other, which keeps the
weight of a unit alike in every column and the two top-plate parasitics equal. The array measures
145.6 × 116.8 um with its joins and ports.

## Layer use

| Layer | Use |
|---|---|
| MIM, Vmim | the unit capacitors (PCell) |
| Metal5 | bottom plates, 3.2 um square (PCell); tabs from the dummies to the ring |
| TopMetal1 | one 2.0 um strip over every column, covering the pads of its units; dummy top-plate fingers to the ring |
| TopMetal2 | one 2.0 um bus per side that ties its strips, TOPP over row 0 and TOPN over row 15 |
| Metal4 | a tap pad under each plate; grounded covers over the bit lines; the tracks that join each bit's lines |
| Metal3 | bit lines in the channels between columns, and the stubs from the taps to them |
| Metal1 to TopMetal1, Activ, pSD, Cont | the VSS ring with its p+ substrate tie |

The MIM's upper electrode is the top plate, so the lower plate on Metal5, with the larger parasitic to
the substrate, is the one that the switches drive. TopMetal1 cannot tie a side's strips together past
the dummy row, whose top pads sit on the strips' lines, so each side's strips meet on TopMetal2 over
the core's outer row instead.

Each plate is tapped through Via4 and Via3 under its own edge, and a Metal3 stub runs from there into
the channel beside the column, where the bit's line runs under a grounded Metal4 cover. A stub passes
under its own plate only, and the lines of a channel are ordered so that no stub crosses another bit's
line. Two columns of the same bit that face one channel share its line. Between rows, the top-plate strips cross nothing but the
substrate.

The dummies have both plates on VSS through their Metal5 tabs and TopMetal1 fingers, and the covers
reach VSS through the Metal4 ring. The ring carries Metal1, Metal4, Metal5 and TopMetal1 all round,
Metal2 and Metal3 on the west and east sides only, and vias between all of them. The extracted netlist
holds the dummies as cap_cmim from VSS to VSS, and every shield, ring and substrate capacitance on VSS.

## Ports

| Port | Layer | Place |
|---|---|---|
| BP6 .. BP0, BPD | Metal3 | bottom edge, BP5 at x = -63.0 um, BP6 at -34.5 um, BP4 to BPD within 5 um of the centre |
| BN6 .. BN0, BND | Metal3 | top edge, BN6 at x = -50.1 um, BN5 to BN0 between -21.6 and -15.6 um, BN4 and BND at +15.6 and +16.8 um |
| TOPP | TopMetal2 | east end of the bus over row 0 |
| TOPN | TopMetal2 | east end of the bus over row 15 |
| VSS | Metal1 | west side of the ring |

Each bit's lines meet on a Metal4 track beyond the ring, and the line nearest the centre runs on to the
edge as the port.

## Sign-off figures

All figures below come from the extracted layout (Magic, capacitance only). The rows are from
`signoff run signoff/sar_capdac.toml` of 2026-12-24, which ended SIGNOFF PASS with no DRC marker, an LVS
match and the planted cover fault caught. That run takes the 20 mismatch samples of dac_dnl at tt; the
ss_cold and ff_hot samples come from `signoff sim signoff/sar_capdac.toml weights --corner C --samples
20` on the same layout.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| DNL, worst of 20 samples (LSB) | 0.137 | 0.134 | 0.140 | 0.5 |
| DNL without mismatch (LSB) | 0.041 | | | |
| TOPP parasitic (fF) | 79.45 | 79.45 | 79.45 | 100 |
| TOPN parasitic (fF) | 79.81 | 79.81 | 79.82 | 100 |
| P/N parasitic difference (%) | 0.46 | 0.45 | 0.46 | 2 |

Weights and bit-line capacitance at tt without mismatch, from the same run. The weight is the
capacitance from the bit line to its own top plate. The line total is everything at the port with the
top plates held, units included.

| Bit | P weight (fF) | P line total (fF) | N weight (fF) | N line total (fF) |
|---|---|---|---|---|
| 6 | 425.26 | 481.0 | 425.26 | 482.4 |
| 5 | 212.50 | 255.8 | 212.54 | 255.7 |
| 4 | 106.23 | 140.3 | 106.23 | 143.2 |
| 3 | 53.10 | 78.3 | 53.10 | 81.1 |
| 2 | 26.57 | 47.4 | 26.57 | 50.4 |
| 1 | 13.28 | 31.8 | 13.28 | 35.2 |
| 0 | 6.64 | 15.9 | 6.64 | 15.8 |
| D | 6.64 | 16.0 | 6.64 | 16.2 |

Each top plate holds 929.7 fF (P) and 930.1 fF (N) in all. The wiring of a bit line, that is its
extracted capacitance to everything but its own units, is 76.5 fF for BP6 (20.8 fF of it to TOPP, part
of the weight, and 44.2 fF to VSS, mostly the plates over the substrate), 53.6 fF for BP5, 39.2 fF for
BP4, 27.7 fF for BP3, 22.1 fF for BP2, 19.2 fF for BP1, 9.6 fF for BP0 and 9.7 fF for BPD, and within
3.4 fF of these on the N side. These are well above the estimated wire loads of the schematic (21.2 fF
for a b6 line), so the reference kick grows with them.

The planted fault leaves out the cover over the central channel. TOPP then loses part of its parasitic,
and the difference reaches 3.5 % at every corner, which the top_plate_balance row catches.
