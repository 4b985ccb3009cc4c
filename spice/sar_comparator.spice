* StrongARM comparator with NAND SR latch

.subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS

* tail switch
* 4u keeps the tail node below 0.2 V while evaluating at 0.55 V common mode, ss_cold
XMT TAIL CLKC VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* input pair
* L = 0.3u lowers Vth at -40 C. W*L = 4.8 um2 gives 2.5 mV sigma of the pair and keeps
* flicker noise small.
XM1 DP INP TAIL VSS sg13_lv_nmos w=16u l=0.3u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM2 DN INN TAIL VSS sg13_lv_nmos w=16u l=0.3u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* integration capacitors
* 25 fF per side lengthens the integration, which keeps the noise under 0.3 mV at ff_hot
XCP DP VSS cap_cmim w=4u l=4u
XCN DN VSS cap_cmim w=4u l=4u

* cross-coupled NMOS
* L = 0.2u for matching, since their offset adds to the input pair's after little gain
XM3 XP XN DP VSS sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM4 XN XP DN VSS sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* cross-coupled PMOS
* 2u with the NMOS pair resolves 0.88 mV in 1.0 ns at ss_cold
XM5 XP XN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM6 XN XP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* reset switches
* 1u precharges DP, DN, XP and XN within 0.7 ns at ss_cold, well inside the reset phase
XM7 DP CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 DN CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 XP CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 XN CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
* Two small inverters isolate XP and XN from the latch. Loaded directly, the gate
* capacitance of the NANDs depends on the stored state and gave more than 0.88 mV
* of hysteresis at ff_hot. At 0.6u/0.4u they add little load to XP and XN.
XMB1P XPB XP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB1N XPB XP VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMB2P SP XPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB2N SP XPB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMB3P XNB XN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB3N XNB XN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMB4P SN XNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB4N SN XNB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* SR latch
* 1u devices follow SP or SN within 0.1 ns with one sg13g2_buf_1 on each output
XML1 OUTP SP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML3 OUTP OUTN NP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4 NP SP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5 OUTN SN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML7 OUTN OUTP NN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML8 NN SN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sar_comparator
