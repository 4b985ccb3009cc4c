* Bottom-plate switches of one capacitor pair, all on VDDH
.subckt sar_dacsw BOTP BOTN VINP VINN TRKH HIH LOH VREFP VCM VREFN VDDH VSS units=1

* One decode serves both sides of a bit, because the N side takes HI and LO swapped:
* the gate that puts the P plate on VREFP puts the N plate on VREFN, and so on.
* Drivers grow with the bit (k = 2, 4, 8 for 16, 32, 64 units, twice the single-side
* sizes for the two switches that each gate drives) and switches are split in fingers
* of about 4 units. Junction areas follow the kit's finger formula.
.param k = {2*max(1, units/16)}
.param nf = {max(1, units/4)}
.func fas(w, n) {n > 1 ? w/n*(0.68u + (n - 2)/2*0.38u) : w*0.34u}
.func fad(w, n) {n > 1 ? w*0.19u : w*0.34u}
.func fps(w, n) {n > 1 ? 2*(w/n*(2 + (n - 2)/2) + 0.68u + (n - 2)/2*0.38u) : 2*(w + 0.34u)}
.func fpd(w, n) {n > 1 ? (w/n + 0.38u)*n : 2*(w + 0.34u)}
.param wa = {k*0.6u}
.param wb = {k*0.3u}
.param wc = {k*1.0u}
.param wd = {k*0.4u}
.param we = {k*0.5u}
.param wg = {k*1.2u}
.param wh = {k*0.6u}
.param win = {units*0.35u}
.param wip = {max(0.3u, units*0.1u)}
.param wref = {max(0.3u, units*0.2u)}

* track input, with a long PMOS so that the input switch opens well after the top plate
XMAP a TRKH VDDH VDDH sg13_hv_pmos w={wa} l=0.8u ng={k} as={fas(wa,k)} ad={fad(wa,k)} ps={fps(wa,k)} pd={fpd(wa,k)}
XMAN a TRKH VSS VSS sg13_hv_nmos w={wb} l=0.45u ng={k} as={fas(wb,k)} ad={fad(wb,k)} ps={fps(wb,k)} pd={fpd(wb,k)}

* Skewed inverters give the break-before-make. tref (references off) rises fast and
* falls slowly, sn (input on) rises slowly, so the input switch opens before any
* reference closes and closes only after they have all opened. sn falls at a moderate
* rate as well, so that most of the input switch's channel charge drains to VIN and
* not onto the bottom plate, which floats until VCM closes.
XMTP tref a VDDH VDDH sg13_hv_pmos w={wc} l=0.4u ng={k} as={fas(wc,k)} ad={fad(wc,k)} ps={fps(wc,k)} pd={fpd(wc,k)}
XMTN tref a VSS VSS sg13_hv_nmos w={wb} l=1.0u ng={k} as={fas(wb,k)} ad={fad(wb,k)} ps={fps(wb,k)} pd={fpd(wb,k)}
XMSP sn a VDDH VDDH sg13_hv_pmos w={wd} l=2.0u ng={k} as={fas(wd,k)} ad={fad(wd,k)} ps={fps(wd,k)} pd={fpd(wd,k)}
XMSN sn a VSS VSS sg13_hv_nmos w={wb} l=0.45u ng={k} as={fas(wb,k)} ad={fad(wb,k)} ps={fps(wb,k)} pd={fpd(wb,k)}

* The input PMOS gate rises slowly. The bottom plate dips by up to 0.2 V in the gap,
* and a fast sp would put more than 3.3 V across that gate at ff_hot.
XMQP sp sn VDDH VDDH sg13_hv_pmos w={wb} l=2.0u ng={k} as={fas(wb,k)} ad={fad(wb,k)} ps={fps(wb,k)} pd={fpd(wb,k)}
XMQN sp sn VSS VSS sg13_hv_nmos w={wb} l=0.45u ng={k} as={fas(wb,k)} ad={fad(wb,k)} ps={fps(wb,k)} pd={fpd(wb,k)}

* HIH and LOH complements
XMHP hib HIH VDDH VDDH sg13_hv_pmos w={wc} l=0.4u ng={k} as={fas(wc,k)} ad={fad(wc,k)} ps={fps(wc,k)} pd={fpd(wc,k)}
XMHN hib HIH VSS VSS sg13_hv_nmos w={we} l=0.45u ng={k} as={fas(we,k)} ad={fad(we,k)} ps={fps(we,k)} pd={fpd(we,k)}
XMLP lob LOH VDDH VDDH sg13_hv_pmos w={wc} l=0.4u ng={k} as={fas(wc,k)} ad={fad(wc,k)} ps={fps(wc,k)} pd={fpd(wc,k)}
XMLN lob LOH VSS VSS sg13_hv_nmos w={we} l=0.45u ng={k} as={fas(we,k)} ad={fad(we,k)} ps={fps(we,k)} pd={fpd(we,k)}

* VREFP gate, gp = !tref & HIH & !LOH, hib nearest the output because it arrives last
XMPP1 gp1 tref VDDH VDDH sg13_hv_pmos w={wg} l=0.4u ng={k} as={fas(wg,k)} ad={fad(wg,k)} ps={fps(wg,k)} pd={fpd(wg,k)}
XMPP2 gp2 LOH gp1 VDDH sg13_hv_pmos w={wg} l=0.4u ng={k} as={fas(wg,k)} ad={fad(wg,k)} ps={fps(wg,k)} pd={fpd(wg,k)}
XMPP3 gp hib gp2 VDDH sg13_hv_pmos w={wg} l=0.4u ng={k} as={fas(wg,k)} ad={fad(wg,k)} ps={fps(wg,k)} pd={fpd(wg,k)}
XMPN1 gp tref VSS VSS sg13_hv_nmos w={we} l=0.45u ng={k} as={fas(we,k)} ad={fad(we,k)} ps={fps(we,k)} pd={fpd(we,k)}
XMPN2 gp LOH VSS VSS sg13_hv_nmos w={we} l=0.45u ng={k} as={fas(we,k)} ad={fad(we,k)} ps={fps(we,k)} pd={fpd(we,k)}
XMPN3 gp hib VSS VSS sg13_hv_nmos w={we} l=0.45u ng={k} as={fas(we,k)} ad={fad(we,k)} ps={fps(we,k)} pd={fpd(we,k)}

* VREFN gate, gn = !tref & LOH & !HIH
XMNP1 gn1 tref VDDH VDDH sg13_hv_pmos w={wg} l=0.4u ng={k} as={fas(wg,k)} ad={fad(wg,k)} ps={fps(wg,k)} pd={fpd(wg,k)}
XMNP2 gn2 HIH gn1 VDDH sg13_hv_pmos w={wg} l=0.4u ng={k} as={fas(wg,k)} ad={fad(wg,k)} ps={fps(wg,k)} pd={fpd(wg,k)}
XMNP3 gn lob gn2 VDDH sg13_hv_pmos w={wg} l=0.4u ng={k} as={fas(wg,k)} ad={fad(wg,k)} ps={fps(wg,k)} pd={fpd(wg,k)}
XMNN1 gn tref VSS VSS sg13_hv_nmos w={we} l=0.45u ng={k} as={fas(we,k)} ad={fad(we,k)} ps={fps(we,k)} pd={fpd(we,k)}
XMNN2 gn HIH VSS VSS sg13_hv_nmos w={we} l=0.45u ng={k} as={fas(we,k)} ad={fad(we,k)} ps={fps(we,k)} pd={fpd(we,k)}
XMNN3 gn lob VSS VSS sg13_hv_nmos w={we} l=0.45u ng={k} as={fas(we,k)} ad={fad(we,k)} ps={fps(we,k)} pd={fpd(we,k)}

* VCM gate, gc = !tref & !(HIH & !LOH) & !(LOH & !HIH)
* It is decoded from HIH and LOH directly, one stage ahead of gp and gn, so VCM
* opens before VREFP or VREFN closes.
XMCP1 gc1 tref VDDH VDDH sg13_hv_pmos w={wh} l=0.4u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCP2 gc2 HIH gc1 VDDH sg13_hv_pmos w={wh} l=0.4u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCP3 gc2 lob gc1 VDDH sg13_hv_pmos w={wh} l=0.4u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCP4 gc LOH gc2 VDDH sg13_hv_pmos w={wh} l=0.4u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCP5 gc hib gc2 VDDH sg13_hv_pmos w={wh} l=0.4u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCN1 gc tref VSS VSS sg13_hv_nmos w={wh} l=0.45u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCN2 gc HIH gc3 VSS sg13_hv_nmos w={wh} l=0.45u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCN3 gc3 lob VSS VSS sg13_hv_nmos w={wh} l=0.45u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCN4 gc LOH gc4 VSS sg13_hv_nmos w={wh} l=0.45u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}
XMCN5 gc4 hib VSS VSS sg13_hv_nmos w={wh} l=0.45u ng={k} as={fas(wh,k)} ad={fad(wh,k)} ps={fps(wh,k)} pd={fpd(wh,k)}

* input switches, 0.35u per unit for Ron*C near 0.04 ns at 0.9 V, ff_hot
* The PMOS, its bulk on VDDH, adds little below 0.9 V and is kept at 0.1u per unit.
XMINP BOTP sn VINP VSS sg13_hv_nmos w={win} l=0.45u ng={nf} as={fas(win,nf)} ad={fad(win,nf)} ps={fps(win,nf)} pd={fpd(win,nf)}
XMIPP BOTP sp VINP VDDH sg13_hv_pmos w={wip} l=0.4u ng={nf} as={fas(wip,nf)} ad={fad(wip,nf)} ps={fps(wip,nf)} pd={fpd(wip,nf)}
XMINN BOTN sn VINN VSS sg13_hv_nmos w={win} l=0.45u ng={nf} as={fas(win,nf)} ad={fad(win,nf)} ps={fps(win,nf)} pd={fpd(win,nf)}
XMIPN BOTN sp VINN VDDH sg13_hv_pmos w={wip} l=0.4u ng={nf} as={fas(wip,nf)} ad={fad(wip,nf)} ps={fps(wip,nf)} pd={fpd(wip,nf)}

* reference switches, 0.2u per unit for Ron*C near 0.07 ns at VREFP, ff_hot
XMRPP BOTP gp VREFP VSS sg13_hv_nmos w={wref} l=0.45u ng={nf} as={fas(wref,nf)} ad={fad(wref,nf)} ps={fps(wref,nf)} pd={fpd(wref,nf)}
XMRCP BOTP gc VCM VSS sg13_hv_nmos w={wref} l=0.45u ng={nf} as={fas(wref,nf)} ad={fad(wref,nf)} ps={fps(wref,nf)} pd={fpd(wref,nf)}
XMRNP BOTP gn VREFN VSS sg13_hv_nmos w={wref} l=0.45u ng={nf} as={fas(wref,nf)} ad={fad(wref,nf)} ps={fps(wref,nf)} pd={fpd(wref,nf)}
XMRPN BOTN gn VREFP VSS sg13_hv_nmos w={wref} l=0.45u ng={nf} as={fas(wref,nf)} ad={fad(wref,nf)} ps={fps(wref,nf)} pd={fpd(wref,nf)}
XMRCN BOTN gc VCM VSS sg13_hv_nmos w={wref} l=0.45u ng={nf} as={fas(wref,nf)} ad={fad(wref,nf)} ps={fps(wref,nf)} pd={fpd(wref,nf)}
XMRNN BOTN gp VREFN VSS sg13_hv_nmos w={wref} l=0.45u ng={nf} as={fas(wref,nf)} ad={fad(wref,nf)} ps={fps(wref,nf)} pd={fpd(wref,nf)}
.ends sar_dacsw
