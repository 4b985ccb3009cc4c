* Comparator clock delay, two current-starved stages

.subckt sar_delay CLK CLKC IBN HOLD VDD VSS

* bias
* 10 uA from the bias block ends in MB0. L = 1u keeps the mirrors accurate with
* D1 and D2 only about 0.35 V above VSS while the ramps run.
XMB0 IBN IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1:1 copy that feeds the PMOS side
XMB1 PB IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u wide so that U1 and U2 keep headroom at 1.08 V
XMB2 PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* first starved stage
* 1:1 mirror copies, 10 uA each way
XMS1P U1 PB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMS1N D1 IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1u switches drop little of the swing at 10 uA
XMI1P S1 CLK U1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N S1 CLK D1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Gate capacitance rather than MIM sets the ramp. MIM is 10 % high in the slow
* corner and pushed t_d at ss_cold to 1.3 times its tt value, against 1.14 here.
* 1.33u x 1.33u gives t_d = 3.46 ns at tt.
XMC1 VSS S1 VSS VSS sg13_lv_nmos w=1.33u l=1.33u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u

* first restoring inverter
* A balanced pair trips near VDD/2, so the ramp is shorter at 1.08 V and the slow
* corner gains less delay.
XMO1P B1 S1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO1N B1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second starved stage
* sizes as in the first stage, so the two ramps share the delay
XMS2P U2 PB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMS2N D2 IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2P S2 B1 U2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N S2 B1 D2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 VSS S2 VSS VSS sg13_lv_nmos w=1.33u l=1.33u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u

* restoring inverters
* S2 ramps slowly by design, and one inverter behind it gave the comparator a
* 0.7 ns edge, during which the latch starts to regenerate while its reset
* devices still conduct. Two small stages square the ramp up before the driver.
XMO2P C1 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2N C1 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3P C2 C1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO3N C2 C1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock driver, a NOR with HOLD
* HOLD (TRK in the macro) keeps CLKC low while the array tracks, so the comparator
* does not resolve the shorted top plates four times a conversion and kick them.
* TRK settles 0.7 ns after CLK rises at most, long before CLKC can rise.
* 6u series PMOS drive the comparator clock pins and 20 fF of wire
XMO4P NH HOLD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.56p ad=1.02p ps=9.56u pd=6.68u
XMO5P CLKC C2 NH VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.56p ad=1.02p ps=9.56u pd=6.68u
XMO4N CLKC C2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO5N CLKC HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends sar_delay
