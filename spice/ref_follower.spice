* Replica-biased source follower driving one reference line

* main_fingers (5u each) and sink_fingers (2u each) size the main follower and its
* sink, both even. The sink carries sink_fingers/2 times IBN, and the follower keeps
* the replica's current density, so OUT stays at VSET. The defaults are the single
* macro's (300 uA at IBN = 4 uA, 100 uA on VCM's 1.33 uA). arorangesar_dual makes
* VREFP and VREFN stronger, because both of its channels kick those lines at once.
.subckt ref_follower VSET OUT IBN VDDH VSS params: main_fingers=120 sink_fingers=150

* bias from IBN, unit finger 2u/2u
XMD IBN IBN VSS VSS sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; diode, IBN nominal 4 uA
XMPB PB IBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA into the PMOS bias diode
XMCPB CP IBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA for the PMOS cascode bias
XMPD PB PB VDDH VDDH sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS diode, 2 uA
XMNBB NB PB VDDH VDDH sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA for the sink diode
XMCNB CN PB VDDH VDDH sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA for the NMOS cascode bias

* sink and cascode bias
XMCN CN CN VSS VSS sg13_hv_nmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak diode, keeps the sinks just in saturation
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sink diode, long and narrow
XMCP CP CP VDDH VDDH sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak diode, leaves about 0.4 V across the top mirror

* error amplifier, folded cascode
XMT T PB VDDH VDDH sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; tail 8 uA
XMI1 F1 VSET T T sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 80 um2 per side for offset, weak inversion for gm
XMI2 F2 FB T T sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMS1 F1 NB VSS VSS sg13_hv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 uA, folds 4 uA, high Vov so their mismatch counts little against the input pair
XMS2 F2 NB VSS VSS sg13_hv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC1 XL CN F1 VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMC2 G CN F2 VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMC3 XL CP Y1 VDDH sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMC4 G CP Y2 VDDH sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMM1 Y1 XL VDDH VDDH sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long for mirror matching
XMM2 Y2 XL VDDH VDDH sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate capacitor, dominant pole
XCG G VSS cap_cmim w=50u l=50u ; about 3.8 pF, also holds the gate still under DAC kicks

* replica and main follower, same density
XMR VDDH G RO VSS sg13_hv_nmos w=60u l=0.9u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; 54 um2, and L well above minimum where L mismatch dominates
XMRS RO IBN VSS VSS sg13_hv_nmos w=30u l=2u ng=15 as=6p ad=6p ps=38u pd=38u ; replica 30 uA
XMF VDDH G OUT VSS sg13_hv_nmos w={main_fingers*5u} l=0.9u ng={main_fingers}
+ as={(main_fingers/2 - 1)*1.9p + 3.4p} ad={main_fingers/2*1.9p}
+ ps={(main_fingers/2 - 1)*10.76u + 21.36u} pd={main_fingers/2*10.76u} ; ten replicas at the defaults, Rout about 200 ohm at ff_hot
* No decoupling capacitor at OUT, because a larger line settles a DAC kick more slowly at this Rout.
XMFS OUT IBN VSS VSS sg13_hv_nmos w={sink_fingers*2u} l=2u ng={sink_fingers}
+ as={(sink_fingers/2 - 1)*0.76p + 1.36p} ad={sink_fingers/2*0.76p}
+ ps={(sink_fingers/2 - 1)*4.76u + 9.36u} pd={sink_fingers/2*4.76u} ; main 300 uA at the defaults

* The resistor splits the replica output from the amplifier input so that a testbench can inject across it
XRFB RO FB VSS rppd w=1u l=7.5u b=0

.ends ref_follower
