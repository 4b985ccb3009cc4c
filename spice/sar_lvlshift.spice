* Core-to-VDDH level shifter
.subckt sar_lvlshift IN OUT OUTB VDD VDDH VSS wout=3u wdown=12u

* OUT's pull-up and the pull-downs can be widened where OUT drives a heavy decode.
* OUTB keeps the 3u pull-up, so its side of the latch loads y2 as before.
.param wcas = {2*wdown}
.func fas(w, n) {w/n*(0.68u + (n - 2)/2*0.38u)}
.func fad(w, n) {w*0.19u}
.func fps(w, n) {2*(w/n*(2 + (n - 2)/2) + 0.68u + (n - 2)/2*0.38u)}
.func fpd(w, n) {(w/n + 0.38u)*n}

* input inverter
XMIP inb IN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIN inb IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* thin-oxide pull-downs, wide so that x stays near VSS and the cascode keeps its full VGS
XM1 x1 IN VSS VSS sg13_lv_nmos w={wdown} l=0.13u ng=4 as={fas(wdown,4)} ad={fad(wdown,4)} ps={fps(wdown,4)} pd={fpd(wdown,4)}
XM2 x2 inb VSS VSS sg13_lv_nmos w={wdown} l=0.13u ng=4 as={fas(wdown,4)} ad={fad(wdown,4)} ps={fps(wdown,4)} pd={fpd(wdown,4)}

* cascodes gated by VDD hold x below VDD - Vth in every state, power-up included
* at least 24u because at ss_cold they only get VGS = 1.08 V, about 30 uA/um
XMC1 y1 VDD x1 VSS sg13_hv_nmos w={wcas} l=0.45u ng=6 as={fas(wcas,6)} ad={fad(wcas,6)} ps={fps(wcas,6)} pd={fpd(wcas,6)}
XMC2 y2 VDD x2 VSS sg13_hv_nmos w={wcas} l=0.45u ng=6 as={fas(wcas,6)} ad={fad(wcas,6)} ps={fps(wcas,6)} pd={fpd(wcas,6)}

* keepers, weak so that the pull-downs never fight more than about 50 uA
XMK1 y1 y2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2 y2 y1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* strong pull-ups
* Each is enabled by z (its own side, delayed through OUT and an inverter) only while
* that node is still low, so it helps the rising side and is already off when the
* same node is pulled down on the next edge.
XMS1 s1 z1 VDDH VDDH sg13_hv_pmos w=5u l=0.4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMP1 y1 y2 s1 VDDH sg13_hv_pmos w=5u l=0.4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMS2 s2 z2 VDDH VDDH sg13_hv_pmos w=5u l=0.4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMP2 y2 y1 s2 VDDH sg13_hv_pmos w=5u l=0.4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* pull-up enables
XZ1P z1 OUT VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XZ1N z1 OUT VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XZ2P z2 OUTB VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XZ2N z2 OUTB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* outputs, sized for about 65 fF (two top-plate switches or sixteen sar_dacsw inputs)
XMOP OUT y1 VDDH VDDH sg13_hv_pmos w={wout} l=0.4u ng=2 as={fas(wout,2)} ad={fad(wout,2)} ps={fps(wout,2)} pd={fpd(wout,2)}
XMON OUT y1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMOBP OUTB y2 VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMOBN OUTB y2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends sar_lvlshift
