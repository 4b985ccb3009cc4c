* Bias currents for the reference followers and the delay chain

.subckt ref_bias IBIAS IBN0 IBN1 IBN2 IBN3 VDDH VSS

* input diode, 10 uA at 2 uA a finger, long because the mirror output sits 1.4 V above it
XMIN IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMN PG IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA into the PMOS diode
XMNC PC IBIAS VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 1 uA for the cascode bias

* cascode bias
XMPC PC PC VDDH VDDH sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak diode, leaves about 0.3 V across the mirror

* cascoded PMOS mirror, 2 uA in 3 fingers, because the loads sit anywhere from 0.5 to 0.9 V
XMPD PD PG VDDH VDDH sg13_hv_pmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMCD PG PC PD VDDH sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 P0 PG VDDH VDDH sg13_hv_pmos w=12u l=4u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 4 uA, VREFP follower
XMC0 IBN0 PC P0 VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 P1 PG VDDH VDDH sg13_hv_pmos w=12u l=4u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 4 uA, VREFN follower
XMC1 IBN1 PC P1 VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 P2 PG VDDH VDDH sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 1.33 uA, VCM follower at a third
XMC2 IBN2 PC P2 VDDH sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 P3 PG VDDH VDDH sg13_hv_pmos w=30u l=4u ng=15 as=6p ad=6p ps=38u pd=38u ; 10 uA, delay chain
XMC3 IBN3 PC P3 VDDH sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends ref_bias
