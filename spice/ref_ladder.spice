* Reference ladder with range and trim tap selection

* transmission gate, thin oxide, carries no DC current
.subckt ref_ladder_gate A Y EN ENB VDD VSS
XMN A EN Y VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel to keep off-state leakage at 125 C well below a trim step
XMP A ENB Y VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ref_ladder_gate

* Y = B when S is high
.subckt ref_ladder_mux2 A B Y S SB VDD VSS
XGA A Y SB S VDD VSS ref_ladder_gate
XGB B Y S SB VDD VSS ref_ladder_gate
.ends ref_ladder_mux2

* Y = I<S3 S2 S1 S0>
.subckt ref_ladder_mux16 I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 Y
+ S3 S3B S2 S2B S1 S1B S0 S0B VDD VSS
XA0 I0 I1 A0 S0 S0B VDD VSS ref_ladder_mux2
XA1 I2 I3 A1 S0 S0B VDD VSS ref_ladder_mux2
XA2 I4 I5 A2 S0 S0B VDD VSS ref_ladder_mux2
XA3 I6 I7 A3 S0 S0B VDD VSS ref_ladder_mux2
XA4 I8 I9 A4 S0 S0B VDD VSS ref_ladder_mux2
XA5 I10 I11 A5 S0 S0B VDD VSS ref_ladder_mux2
XA6 I12 I13 A6 S0 S0B VDD VSS ref_ladder_mux2
XA7 I14 I15 A7 S0 S0B VDD VSS ref_ladder_mux2
XB0 A0 A1 B0 S1 S1B VDD VSS ref_ladder_mux2
XB1 A2 A3 B1 S1 S1B VDD VSS ref_ladder_mux2
XB2 A4 A5 B2 S1 S1B VDD VSS ref_ladder_mux2
XB3 A6 A7 B3 S1 S1B VDD VSS ref_ladder_mux2
XC0 B0 B1 C0 S2 S2B VDD VSS ref_ladder_mux2
XC1 B2 B3 C1 S2 S2B VDD VSS ref_ladder_mux2
XD0 C0 C1 Y S3 S3B VDD VSS ref_ladder_mux2
.ends ref_ladder_mux16

.subckt ref_ladder_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ref_ladder_inv

.subckt ref_ladder VREF RANGE TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ VSETP VSETN VSETCM VDD VSS

* control complements
XIR RANGE RANGEB VDD VSS ref_ladder_inv
XIH3 TRIMH3 TRIMH3B VDD VSS ref_ladder_inv
XIH2 TRIMH2 TRIMH2B VDD VSS ref_ladder_inv
XIH1 TRIMH1 TRIMH1B VDD VSS ref_ladder_inv
XIH0 TRIMH0 TRIMH0B VDD VSS ref_ladder_inv
XIL3 TRIML3 TRIML3B VDD VSS ref_ladder_inv
XIL2 TRIML2 TRIML2B VDD VSS ref_ladder_inv
XIL1 TRIML1 TRIML1B VDD VSS ref_ladder_inv
XIL0 TRIML0 TRIML0B VDD VSS ref_ladder_inv

* String of 3200 units of 50 ohm (160 kohm). Code k of the high range takes the
* taps 2200 + 5.94k and 1000 - 5.94k units up from VSS, and the low range
* 1900 + 2.97k and 1300 - 2.97k, so one code is 0.99 % of VFS in either range.
* Tap index i = k + 8 counts from the centre outward on both sides. The trim
* resistors are 8 um wide so that their heads, which do not follow the sheet
* resistance across corners, stay a small share of each step.

XR0 VSS HN15 VSS rppd w=2u l=370.565u b=0 ; 958.42 units
XR1 HN15 HN14 VSS rppd w=8u l=8.88u b=0 ; 5.94 units
XR2 HN14 HN13 VSS rppd w=8u l=8.88u b=0
XR3 HN13 HN12 VSS rppd w=8u l=8.88u b=0
XR4 HN12 HN11 VSS rppd w=8u l=8.88u b=0
XR5 HN11 HN10 VSS rppd w=8u l=8.88u b=0
XR6 HN10 HN9 VSS rppd w=8u l=8.88u b=0
XR7 HN9 HN8 VSS rppd w=8u l=8.88u b=0
XR8 HN8 HN7 VSS rppd w=8u l=8.88u b=0
XR9 HN7 HN6 VSS rppd w=8u l=8.88u b=0
XR10 HN6 HN5 VSS rppd w=8u l=8.88u b=0
XR11 HN5 HN4 VSS rppd w=8u l=8.88u b=0
XR12 HN4 HN3 VSS rppd w=8u l=8.88u b=0
XR13 HN3 HN2 VSS rppd w=8u l=8.88u b=0
XR14 HN2 HN1 VSS rppd w=8u l=8.88u b=0
XR15 HN1 HN0 VSS rppd w=8u l=8.88u b=0
XR16 HN0 LN15 VSS rppd w=2u l=89.375u b=0 ; 231.69 units
XR17 LN15 LN14 VSS rppd w=8u l=4.305u b=0 ; 2.97 units
XR18 LN14 LN13 VSS rppd w=8u l=4.305u b=0
XR19 LN13 LN12 VSS rppd w=8u l=4.305u b=0
XR20 LN12 LN11 VSS rppd w=8u l=4.305u b=0
XR21 LN11 LN10 VSS rppd w=8u l=4.305u b=0
XR22 LN10 LN9 VSS rppd w=8u l=4.305u b=0
XR23 LN9 LN8 VSS rppd w=8u l=4.305u b=0
XR24 LN8 LN7 VSS rppd w=8u l=4.305u b=0
XR25 LN7 LN6 VSS rppd w=8u l=4.305u b=0
XR26 LN6 LN5 VSS rppd w=8u l=4.305u b=0
XR27 LN5 LN4 VSS rppd w=8u l=4.305u b=0
XR28 LN4 LN3 VSS rppd w=8u l=4.305u b=0
XR29 LN3 LN2 VSS rppd w=8u l=4.305u b=0
XR30 LN2 LN1 VSS rppd w=8u l=4.305u b=0
XR31 LN1 LN0 VSS rppd w=8u l=4.305u b=0
XR32 LN0 VSETCM VSS rppd w=2u l=106.615u b=0 ; 276.24 units
XR33 VSETCM LP0 VSS rppd w=2u l=106.615u b=0
XR34 LP0 LP1 VSS rppd w=8u l=4.305u b=0
XR35 LP1 LP2 VSS rppd w=8u l=4.305u b=0
XR36 LP2 LP3 VSS rppd w=8u l=4.305u b=0
XR37 LP3 LP4 VSS rppd w=8u l=4.305u b=0
XR38 LP4 LP5 VSS rppd w=8u l=4.305u b=0
XR39 LP5 LP6 VSS rppd w=8u l=4.305u b=0
XR40 LP6 LP7 VSS rppd w=8u l=4.305u b=0
XR41 LP7 LP8 VSS rppd w=8u l=4.305u b=0
XR42 LP8 LP9 VSS rppd w=8u l=4.305u b=0
XR43 LP9 LP10 VSS rppd w=8u l=4.305u b=0
XR44 LP10 LP11 VSS rppd w=8u l=4.305u b=0
XR45 LP11 LP12 VSS rppd w=8u l=4.305u b=0
XR46 LP12 LP13 VSS rppd w=8u l=4.305u b=0
XR47 LP13 LP14 VSS rppd w=8u l=4.305u b=0
XR48 LP14 LP15 VSS rppd w=8u l=4.305u b=0
XR49 LP15 HP0 VSS rppd w=2u l=89.375u b=0
XR50 HP0 HP1 VSS rppd w=8u l=8.88u b=0
XR51 HP1 HP2 VSS rppd w=8u l=8.88u b=0
XR52 HP2 HP3 VSS rppd w=8u l=8.88u b=0
XR53 HP3 HP4 VSS rppd w=8u l=8.88u b=0
XR54 HP4 HP5 VSS rppd w=8u l=8.88u b=0
XR55 HP5 HP6 VSS rppd w=8u l=8.88u b=0
XR56 HP6 HP7 VSS rppd w=8u l=8.88u b=0
XR57 HP7 HP8 VSS rppd w=8u l=8.88u b=0
XR58 HP8 HP9 VSS rppd w=8u l=8.88u b=0
XR59 HP9 HP10 VSS rppd w=8u l=8.88u b=0
XR60 HP10 HP11 VSS rppd w=8u l=8.88u b=0
XR61 HP11 HP12 VSS rppd w=8u l=8.88u b=0
XR62 HP12 HP13 VSS rppd w=8u l=8.88u b=0
XR63 HP13 HP14 VSS rppd w=8u l=8.88u b=0
XR64 HP14 HP15 VSS rppd w=8u l=8.88u b=0
XR65 HP15 VREF VSS rppd w=2u l=370.565u b=0

* tap selection, sign bit inverted to turn the code into the index
XMHP HP0 HP1 HP2 HP3 HP4 HP5 HP6 HP7 HP8 HP9 HP10 HP11 HP12 HP13 HP14 HP15 PH TRIMH3B TRIMH3 TRIMH2 TRIMH2B TRIMH1 TRIMH1B TRIMH0 TRIMH0B VDD VSS ref_ladder_mux16
XMHN HN0 HN1 HN2 HN3 HN4 HN5 HN6 HN7 HN8 HN9 HN10 HN11 HN12 HN13 HN14 HN15 NH TRIMH3B TRIMH3 TRIMH2 TRIMH2B TRIMH1 TRIMH1B TRIMH0 TRIMH0B VDD VSS ref_ladder_mux16
XMLP LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 LP15 PL TRIML3B TRIML3 TRIML2 TRIML2B TRIML1 TRIML1B TRIML0 TRIML0B VDD VSS ref_ladder_mux16
XMLN LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 LN15 NL TRIML3B TRIML3 TRIML2 TRIML2B TRIML1 TRIML1B TRIML0 TRIML0B VDD VSS ref_ladder_mux16

* range selection
XSP PL PH VSETP RANGE RANGEB VDD VSS ref_ladder_mux2
XSN NL NH VSETN RANGE RANGEB VDD VSS ref_ladder_mux2

.ends ref_ladder
