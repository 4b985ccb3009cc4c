* Reference ladder with range and trim tap selection

* Y = I<S3 S2 S1 S0>, PMOS only, for inputs between 0.70 and 0.85 V
.subckt ref_ladder_tree_p I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 Y
+ S3 S3B S2 S2B S1 S1B S0 S0B VDD
XMI0 I0 S0 A0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gate at VSS leaves at least 0.70 V of drive, long channel to keep 125 C leakage far below a trim step
XMI1 I1 S0B A0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 I2 S0 A1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3 I3 S0B A1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4 I4 S0 A2 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI5 I5 S0B A2 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI6 I6 S0 A3 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI7 I7 S0B A3 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI8 I8 S0 A4 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI9 I9 S0B A4 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI10 I10 S0 A5 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI11 I11 S0B A5 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI12 I12 S0 A6 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI13 I13 S0B A6 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI14 I14 S0 A7 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI15 I15 S0B A7 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMA0 A0 S1 B0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA1 A1 S1B B0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 A2 S1 B1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 A3 S1B B1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 A4 S1 B2 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA5 A5 S1B B2 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA6 A6 S1 B3 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA7 A7 S1B B3 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMB0 B0 S2 C0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1 B1 S2B C0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 B2 S2 C1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 B3 S2B C1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMC0 C0 S3 Y VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1 C1 S3B Y VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ref_ladder_tree_p

* Y = I<S3 S2 S1 S0>, NMOS only, for inputs between 0.35 and 0.50 V
.subckt ref_ladder_tree_n I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 Y
+ S3 S3B S2 S2B S1 S1B S0 S0B VSS
XMI0 I0 S0B A0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5 um long, because the higher threshold at 0.13 um leaves it barely on at -40 C and 1.08 V
XMI1 I1 S0 A0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 I2 S0B A1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3 I3 S0 A1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4 I4 S0B A2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI5 I5 S0 A2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI6 I6 S0B A3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI7 I7 S0 A3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI8 I8 S0B A4 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI9 I9 S0 A4 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI10 I10 S0B A5 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI11 I11 S0 A5 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI12 I12 S0B A6 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI13 I13 S0 A6 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI14 I14 S0B A7 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI15 I15 S0 A7 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMA0 A0 S1B B0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA1 A1 S1 B0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 A2 S1B B1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 A3 S1 B1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 A4 S1B B2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA5 A5 S1 B2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA6 A6 S1B B3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA7 A7 S1 B3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMB0 B0 S2B C0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1 B1 S2 C0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 B2 S2B C1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 B3 S2 C1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMC0 C0 S3B Y VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1 C1 S3 Y VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ref_ladder_tree_n

* Y = H when RANGE is high, else L, with its complement
.subckt ref_ladder_select H L Y YB RANGE RANGEB VDD VSS
XMHN H RANGE Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, static logic
XMHP H RANGEB Y VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLN L RANGEB Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLP L RANGE Y VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN YB Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP YB Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ref_ladder_select

.subckt ref_ladder VREF RANGE TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ VSETP VSETN VSETCM VDD VSS

* active trim word
XMRN RANGEB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, static logic
XMRP RANGEB RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW3 TRIMH3 TRIML3 W3 W3B RANGE RANGEB VDD VSS ref_ladder_select
XW2 TRIMH2 TRIML2 W2 W2B RANGE RANGEB VDD VSS ref_ladder_select
XW1 TRIMH1 TRIML1 W1 W1B RANGE RANGEB VDD VSS ref_ladder_select
XW0 TRIMH0 TRIML0 W0 W0B RANGE RANGEB VDD VSS ref_ladder_select

* The high range uses a string of 3200 units of 50 ohm (160 kohm). Code k takes
* the taps 2200 + 5.94k and 1000 - 5.94k units up from VSS, so one code is 0.99 %
* of VFS. Tap index i = k + 8 counts from the centre outward on both sides.
* The low range opens a 1600-unit segment beyond each end of the trim taps. That
* doubles the string and halves every tap's distance from VREF/2, so the same taps
* give 1900 + 2.97k and 1300 - 2.97k of 3200 and the step stays 0.99 % of VFS.
* The range switches carry the string current in the high range only. Their tt
* resistance is taken off the resistor beside them, and its spread over corners
* moves VFS by less than 0.05 %. Each sits 700 units in from its end of the
* string, so the PMOS stays clear of VREF and the NMOS source rests at 0.13 V in
* the low range, which cuts its 125 C leakage into the string.
* The trim resistors are 8 um wide so that their heads, which do not follow the
* sheet resistance across corners, stay a small share of each step.
XRB VSS BYPASSNL VSS rppd w=2u l=270.575u b=0 ; 700 units
XRBN BYPASSNL BYPASSNH VSS rppd w=2u l=619.178u b=0 ; 1600 units and the switch
XMBN BYPASSNH RANGE BYPASSNL VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; 48 ohm at tt and 91 ohm at ss_cold with 7.5 uA through it
XRN BYPASSNH HN15 VSS rppd w=2u l=99.346u b=0 ; 258.42 units less the switch
XRN0 HN15 HN14 VSS rppd w=8u l=8.883u b=0 ; 5.94 units
XRN1 HN14 HN13 VSS rppd w=8u l=8.883u b=0
XRN2 HN13 HN12 VSS rppd w=8u l=8.883u b=0
XRN3 HN12 HN11 VSS rppd w=8u l=8.883u b=0
XRN4 HN11 HN10 VSS rppd w=8u l=8.883u b=0
XRN5 HN10 HN9 VSS rppd w=8u l=8.883u b=0
XRN6 HN9 HN8 VSS rppd w=8u l=8.883u b=0
XRN7 HN8 HN7 VSS rppd w=8u l=8.883u b=0
XRN8 HN7 HN6 VSS rppd w=8u l=8.883u b=0
XRN9 HN6 HN5 VSS rppd w=8u l=8.883u b=0
XRN10 HN5 HN4 VSS rppd w=8u l=8.883u b=0
XRN11 HN4 HN3 VSS rppd w=8u l=8.883u b=0
XRN12 HN3 HN2 VSS rppd w=8u l=8.883u b=0
XRN13 HN2 HN1 VSS rppd w=8u l=8.883u b=0
XRN14 HN1 HN0 VSS rppd w=8u l=8.883u b=0
XRCN HN0 VSETCM VSS rppd w=2u l=213.496u b=0 ; 552.48 units
XRCP VSETCM HP0 VSS rppd w=2u l=213.496u b=0
XRP0 HP0 HP1 VSS rppd w=8u l=8.883u b=0
XRP1 HP1 HP2 VSS rppd w=8u l=8.883u b=0
XRP2 HP2 HP3 VSS rppd w=8u l=8.883u b=0
XRP3 HP3 HP4 VSS rppd w=8u l=8.883u b=0
XRP4 HP4 HP5 VSS rppd w=8u l=8.883u b=0
XRP5 HP5 HP6 VSS rppd w=8u l=8.883u b=0
XRP6 HP6 HP7 VSS rppd w=8u l=8.883u b=0
XRP7 HP7 HP8 VSS rppd w=8u l=8.883u b=0
XRP8 HP8 HP9 VSS rppd w=8u l=8.883u b=0
XRP9 HP9 HP10 VSS rppd w=8u l=8.883u b=0
XRP10 HP10 HP11 VSS rppd w=8u l=8.883u b=0
XRP11 HP11 HP12 VSS rppd w=8u l=8.883u b=0
XRP12 HP12 HP13 VSS rppd w=8u l=8.883u b=0
XRP13 HP13 HP14 VSS rppd w=8u l=8.883u b=0
XRP14 HP14 HP15 VSS rppd w=8u l=8.883u b=0
XRP HP15 BYPASSPL VSS rppd w=2u l=98.511u b=0 ; 258.42 units less the switch
XRBP BYPASSPL BYPASSPH VSS rppd w=2u l=620.013u b=0 ; 1600 units and the switch
XMBP BYPASSPL RANGEB BYPASSPH VDD sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 156 ohm at tt and 175 ohm at ss_cold, gate at VSS leaves at least 0.94 V of drive
XRT BYPASSPH VREF VSS rppd w=2u l=270.575u b=0

* tap selection, sign bit inverted to turn the code into the index
XTP HP0 HP1 HP2 HP3 HP4 HP5 HP6 HP7 HP8 HP9 HP10 HP11 HP12 HP13 HP14 HP15 VSETP W3B W3 W2 W2B W1 W1B W0 W0B VDD ref_ladder_tree_p
XTN HN0 HN1 HN2 HN3 HN4 HN5 HN6 HN7 HN8 HN9 HN10 HN11 HN12 HN13 HN14 HN15 VSETN W3B W3 W2 W2B W1 W1B W0 W0B VSS ref_ladder_tree_n

.ends ref_ladder
