* Terminal nodes of every MOS device of the macro, sg13_lv and sg13_hv, for benches/stress.sp.
* Regenerate it whenever the macro's devices change, with: make stress-saves
* which runs the stress bench at tt and then
*   python3 scripts/stress_post.py --saves RUN/stress_listing.txt > benches/stress_saves.inc
* ngspice drops a .save of a node that is gone without a word, so a stale include shows
* only as a terminal that the post script finds unsaved.
* 922 devices (214 sg13_lv, 708 sg13_hv), 518 nodes
.save v(clk) v(ibias) v(range) v(trim0) v(vdd) v(vddh)
.save v(vinn) v(vinp) v(xadc.clkb) v(xadc.clkc) v(xadc.cmp) v(xadc.cmpn)
.save v(xadc.hi0) v(xadc.hi1) v(xadc.hi2) v(xadc.hi3) v(xadc.hi4) v(xadc.hi5)
.save v(xadc.hi6) v(xadc.ibn0) v(xadc.ibn1) v(xadc.ibn2) v(xadc.ibn3) v(xadc.lo0)
.save v(xadc.lo1) v(xadc.lo2) v(xadc.lo3) v(xadc.lo4) v(xadc.lo5) v(xadc.lo6)
.save v(xadc.outn) v(xadc.outp) v(xadc.topn) v(xadc.topp) v(xadc.trk) v(xadc.trkt)
.save v(xadc.vcm) v(xadc.vrefn) v(xadc.vrefp) v(xadc.vsetcm) v(xadc.vsetn) v(xadc.vsetp)
.save v(xadc.xbias.p0) v(xadc.xbias.p1) v(xadc.xbias.p2) v(xadc.xbias.p3) v(xadc.xbias.pc) v(xadc.xbias.pd)
.save v(xadc.xbias.pg) v(xadc.xclkbuf.net1) v(xadc.xcmp.dn) v(xadc.xcmp.dp) v(xadc.xcmp.nn) v(xadc.xcmp.np)
.save v(xadc.xcmp.sn) v(xadc.xcmp.sp) v(xadc.xcmp.tail) v(xadc.xcmp.xn) v(xadc.xcmp.xnb) v(xadc.xcmp.xp)
.save v(xadc.xcmp.xpb) v(xadc.xcmpbufn.net1) v(xadc.xcmpbufp.net1) v(xadc.xdelay.b1) v(xadc.xdelay.c1) v(xadc.xdelay.c2)
.save v(xadc.xdelay.d1) v(xadc.xdelay.d2) v(xadc.xdelay.nh) v(xadc.xdelay.pb) v(xadc.xdelay.s1) v(xadc.xdelay.s2)
.save v(xadc.xdelay.u1) v(xadc.xdelay.u2) v(xadc.xladder.bypassnh) v(xadc.xladder.bypassnl) v(xadc.xladder.bypassph) v(xadc.xladder.bypasspl)
.save v(xadc.xladder.hn0) v(xadc.xladder.hn1) v(xadc.xladder.hn10) v(xadc.xladder.hn11) v(xadc.xladder.hn12) v(xadc.xladder.hn13)
.save v(xadc.xladder.hn14) v(xadc.xladder.hn15) v(xadc.xladder.hn2) v(xadc.xladder.hn3) v(xadc.xladder.hn4) v(xadc.xladder.hn5)
.save v(xadc.xladder.hn6) v(xadc.xladder.hn7) v(xadc.xladder.hn8) v(xadc.xladder.hn9) v(xadc.xladder.hp0) v(xadc.xladder.hp1)
.save v(xadc.xladder.hp10) v(xadc.xladder.hp11) v(xadc.xladder.hp12) v(xadc.xladder.hp13) v(xadc.xladder.hp14) v(xadc.xladder.hp15)
.save v(xadc.xladder.hp2) v(xadc.xladder.hp3) v(xadc.xladder.hp4) v(xadc.xladder.hp5) v(xadc.xladder.hp6) v(xadc.xladder.hp7)
.save v(xadc.xladder.hp8) v(xadc.xladder.hp9) v(xadc.xladder.rangeb) v(xadc.xladder.w0) v(xadc.xladder.w0b) v(xadc.xladder.w1)
.save v(xadc.xladder.w1b) v(xadc.xladder.w2) v(xadc.xladder.w2b) v(xadc.xladder.w3) v(xadc.xladder.w3b) v(xadc.xladder.xtn.a0)
.save v(xadc.xladder.xtn.a1) v(xadc.xladder.xtn.a2) v(xadc.xladder.xtn.a3) v(xadc.xladder.xtn.a4) v(xadc.xladder.xtn.a5) v(xadc.xladder.xtn.a6)
.save v(xadc.xladder.xtn.a7) v(xadc.xladder.xtn.b0) v(xadc.xladder.xtn.b1) v(xadc.xladder.xtn.b2) v(xadc.xladder.xtn.b3) v(xadc.xladder.xtn.c0)
.save v(xadc.xladder.xtn.c1) v(xadc.xladder.xtp.a0) v(xadc.xladder.xtp.a1) v(xadc.xladder.xtp.a2) v(xadc.xladder.xtp.a3) v(xadc.xladder.xtp.a4)
.save v(xadc.xladder.xtp.a5) v(xadc.xladder.xtp.a6) v(xadc.xladder.xtp.a7) v(xadc.xladder.xtp.b0) v(xadc.xladder.xtp.b1) v(xadc.xladder.xtp.b2)
.save v(xadc.xladder.xtp.b3) v(xadc.xladder.xtp.c0) v(xadc.xladder.xtp.c1) v(xadc.xnet.bn0) v(xadc.xnet.bn1) v(xadc.xnet.bn2)
.save v(xadc.xnet.bn3) v(xadc.xnet.bn4) v(xadc.xnet.bn5) v(xadc.xnet.bn6) v(xadc.xnet.bnd) v(xadc.xnet.bp0)
.save v(xadc.xnet.bp1) v(xadc.xnet.bp2) v(xadc.xnet.bp3) v(xadc.xnet.bp4) v(xadc.xnet.bp5) v(xadc.xnet.bp6)
.save v(xadc.xnet.bpd) v(xadc.xnet.hi0h) v(xadc.xnet.hi0hb) v(xadc.xnet.hi1h) v(xadc.xnet.hi1hb) v(xadc.xnet.hi2h)
.save v(xadc.xnet.hi2hb) v(xadc.xnet.hi3h) v(xadc.xnet.hi3hb) v(xadc.xnet.hi4h) v(xadc.xnet.hi4hb) v(xadc.xnet.hi5h)
.save v(xadc.xnet.hi5hb) v(xadc.xnet.hi6h) v(xadc.xnet.hi6hb) v(xadc.xnet.lo0h) v(xadc.xnet.lo0hb) v(xadc.xnet.lo1h)
.save v(xadc.xnet.lo1hb) v(xadc.xnet.lo2h) v(xadc.xnet.lo2hb) v(xadc.xnet.lo3h) v(xadc.xnet.lo3hb) v(xadc.xnet.lo4h)
.save v(xadc.xnet.lo4hb) v(xadc.xnet.lo5h) v(xadc.xnet.lo5hb) v(xadc.xnet.lo6h) v(xadc.xnet.lo6hb) v(xadc.xnet.trkh)
.save v(xadc.xnet.trkhb) v(xadc.xnet.trkth) v(xadc.xnet.trkthb) v(xadc.xnet.xlshi0.inb) v(xadc.xnet.xlshi0.s1) v(xadc.xnet.xlshi0.s2)
.save v(xadc.xnet.xlshi0.x1) v(xadc.xnet.xlshi0.x2) v(xadc.xnet.xlshi0.y1) v(xadc.xnet.xlshi0.y2) v(xadc.xnet.xlshi0.z1) v(xadc.xnet.xlshi0.z2)
.save v(xadc.xnet.xlshi1.inb) v(xadc.xnet.xlshi1.s1) v(xadc.xnet.xlshi1.s2) v(xadc.xnet.xlshi1.x1) v(xadc.xnet.xlshi1.x2) v(xadc.xnet.xlshi1.y1)
.save v(xadc.xnet.xlshi1.y2) v(xadc.xnet.xlshi1.z1) v(xadc.xnet.xlshi1.z2) v(xadc.xnet.xlshi2.inb) v(xadc.xnet.xlshi2.s1) v(xadc.xnet.xlshi2.s2)
.save v(xadc.xnet.xlshi2.x1) v(xadc.xnet.xlshi2.x2) v(xadc.xnet.xlshi2.y1) v(xadc.xnet.xlshi2.y2) v(xadc.xnet.xlshi2.z1) v(xadc.xnet.xlshi2.z2)
.save v(xadc.xnet.xlshi3.inb) v(xadc.xnet.xlshi3.s1) v(xadc.xnet.xlshi3.s2) v(xadc.xnet.xlshi3.x1) v(xadc.xnet.xlshi3.x2) v(xadc.xnet.xlshi3.y1)
.save v(xadc.xnet.xlshi3.y2) v(xadc.xnet.xlshi3.z1) v(xadc.xnet.xlshi3.z2) v(xadc.xnet.xlshi4.inb) v(xadc.xnet.xlshi4.s1) v(xadc.xnet.xlshi4.s2)
.save v(xadc.xnet.xlshi4.x1) v(xadc.xnet.xlshi4.x2) v(xadc.xnet.xlshi4.y1) v(xadc.xnet.xlshi4.y2) v(xadc.xnet.xlshi4.z1) v(xadc.xnet.xlshi4.z2)
.save v(xadc.xnet.xlshi5.inb) v(xadc.xnet.xlshi5.s1) v(xadc.xnet.xlshi5.s2) v(xadc.xnet.xlshi5.x1) v(xadc.xnet.xlshi5.x2) v(xadc.xnet.xlshi5.y1)
.save v(xadc.xnet.xlshi5.y2) v(xadc.xnet.xlshi5.z1) v(xadc.xnet.xlshi5.z2) v(xadc.xnet.xlshi6.inb) v(xadc.xnet.xlshi6.s1) v(xadc.xnet.xlshi6.s2)
.save v(xadc.xnet.xlshi6.x1) v(xadc.xnet.xlshi6.x2) v(xadc.xnet.xlshi6.y1) v(xadc.xnet.xlshi6.y2) v(xadc.xnet.xlshi6.z1) v(xadc.xnet.xlshi6.z2)
.save v(xadc.xnet.xlslo0.inb) v(xadc.xnet.xlslo0.s1) v(xadc.xnet.xlslo0.s2) v(xadc.xnet.xlslo0.x1) v(xadc.xnet.xlslo0.x2) v(xadc.xnet.xlslo0.y1)
.save v(xadc.xnet.xlslo0.y2) v(xadc.xnet.xlslo0.z1) v(xadc.xnet.xlslo0.z2) v(xadc.xnet.xlslo1.inb) v(xadc.xnet.xlslo1.s1) v(xadc.xnet.xlslo1.s2)
.save v(xadc.xnet.xlslo1.x1) v(xadc.xnet.xlslo1.x2) v(xadc.xnet.xlslo1.y1) v(xadc.xnet.xlslo1.y2) v(xadc.xnet.xlslo1.z1) v(xadc.xnet.xlslo1.z2)
.save v(xadc.xnet.xlslo2.inb) v(xadc.xnet.xlslo2.s1) v(xadc.xnet.xlslo2.s2) v(xadc.xnet.xlslo2.x1) v(xadc.xnet.xlslo2.x2) v(xadc.xnet.xlslo2.y1)
.save v(xadc.xnet.xlslo2.y2) v(xadc.xnet.xlslo2.z1) v(xadc.xnet.xlslo2.z2) v(xadc.xnet.xlslo3.inb) v(xadc.xnet.xlslo3.s1) v(xadc.xnet.xlslo3.s2)
.save v(xadc.xnet.xlslo3.x1) v(xadc.xnet.xlslo3.x2) v(xadc.xnet.xlslo3.y1) v(xadc.xnet.xlslo3.y2) v(xadc.xnet.xlslo3.z1) v(xadc.xnet.xlslo3.z2)
.save v(xadc.xnet.xlslo4.inb) v(xadc.xnet.xlslo4.s1) v(xadc.xnet.xlslo4.s2) v(xadc.xnet.xlslo4.x1) v(xadc.xnet.xlslo4.x2) v(xadc.xnet.xlslo4.y1)
.save v(xadc.xnet.xlslo4.y2) v(xadc.xnet.xlslo4.z1) v(xadc.xnet.xlslo4.z2) v(xadc.xnet.xlslo5.inb) v(xadc.xnet.xlslo5.s1) v(xadc.xnet.xlslo5.s2)
.save v(xadc.xnet.xlslo5.x1) v(xadc.xnet.xlslo5.x2) v(xadc.xnet.xlslo5.y1) v(xadc.xnet.xlslo5.y2) v(xadc.xnet.xlslo5.z1) v(xadc.xnet.xlslo5.z2)
.save v(xadc.xnet.xlslo6.inb) v(xadc.xnet.xlslo6.s1) v(xadc.xnet.xlslo6.s2) v(xadc.xnet.xlslo6.x1) v(xadc.xnet.xlslo6.x2) v(xadc.xnet.xlslo6.y1)
.save v(xadc.xnet.xlslo6.y2) v(xadc.xnet.xlslo6.z1) v(xadc.xnet.xlslo6.z2) v(xadc.xnet.xlstrk.inb) v(xadc.xnet.xlstrk.s1) v(xadc.xnet.xlstrk.s2)
.save v(xadc.xnet.xlstrk.x1) v(xadc.xnet.xlstrk.x2) v(xadc.xnet.xlstrk.y1) v(xadc.xnet.xlstrk.y2) v(xadc.xnet.xlstrk.z1) v(xadc.xnet.xlstrk.z2)
.save v(xadc.xnet.xlstrkt.inb) v(xadc.xnet.xlstrkt.s1) v(xadc.xnet.xlstrkt.s2) v(xadc.xnet.xlstrkt.x1) v(xadc.xnet.xlstrkt.x2) v(xadc.xnet.xlstrkt.y1)
.save v(xadc.xnet.xlstrkt.y2) v(xadc.xnet.xlstrkt.z1) v(xadc.xnet.xlstrkt.z2) v(xadc.xnet.xsampn.g) v(xadc.xnet.xsampn.gb) v(xadc.xnet.xsampp.g)
.save v(xadc.xnet.xsampp.gb) v(xadc.xnet.xsw0.a) v(xadc.xnet.xsw0.gc) v(xadc.xnet.xsw0.gc1) v(xadc.xnet.xsw0.gc2) v(xadc.xnet.xsw0.gc3)
.save v(xadc.xnet.xsw0.gc4) v(xadc.xnet.xsw0.gn) v(xadc.xnet.xsw0.gn1) v(xadc.xnet.xsw0.gn2) v(xadc.xnet.xsw0.gp) v(xadc.xnet.xsw0.gp1)
.save v(xadc.xnet.xsw0.gp2) v(xadc.xnet.xsw0.hib) v(xadc.xnet.xsw0.lob) v(xadc.xnet.xsw0.sn) v(xadc.xnet.xsw0.sp) v(xadc.xnet.xsw0.tref)
.save v(xadc.xnet.xsw1.a) v(xadc.xnet.xsw1.gc) v(xadc.xnet.xsw1.gc1) v(xadc.xnet.xsw1.gc2) v(xadc.xnet.xsw1.gc3) v(xadc.xnet.xsw1.gc4)
.save v(xadc.xnet.xsw1.gn) v(xadc.xnet.xsw1.gn1) v(xadc.xnet.xsw1.gn2) v(xadc.xnet.xsw1.gp) v(xadc.xnet.xsw1.gp1) v(xadc.xnet.xsw1.gp2)
.save v(xadc.xnet.xsw1.hib) v(xadc.xnet.xsw1.lob) v(xadc.xnet.xsw1.sn) v(xadc.xnet.xsw1.sp) v(xadc.xnet.xsw1.tref) v(xadc.xnet.xsw2.a)
.save v(xadc.xnet.xsw2.gc) v(xadc.xnet.xsw2.gc1) v(xadc.xnet.xsw2.gc2) v(xadc.xnet.xsw2.gc3) v(xadc.xnet.xsw2.gc4) v(xadc.xnet.xsw2.gn)
.save v(xadc.xnet.xsw2.gn1) v(xadc.xnet.xsw2.gn2) v(xadc.xnet.xsw2.gp) v(xadc.xnet.xsw2.gp1) v(xadc.xnet.xsw2.gp2) v(xadc.xnet.xsw2.hib)
.save v(xadc.xnet.xsw2.lob) v(xadc.xnet.xsw2.sn) v(xadc.xnet.xsw2.sp) v(xadc.xnet.xsw2.tref) v(xadc.xnet.xsw3.a) v(xadc.xnet.xsw3.gc)
.save v(xadc.xnet.xsw3.gc1) v(xadc.xnet.xsw3.gc2) v(xadc.xnet.xsw3.gc3) v(xadc.xnet.xsw3.gc4) v(xadc.xnet.xsw3.gn) v(xadc.xnet.xsw3.gn1)
.save v(xadc.xnet.xsw3.gn2) v(xadc.xnet.xsw3.gp) v(xadc.xnet.xsw3.gp1) v(xadc.xnet.xsw3.gp2) v(xadc.xnet.xsw3.hib) v(xadc.xnet.xsw3.lob)
.save v(xadc.xnet.xsw3.sn) v(xadc.xnet.xsw3.sp) v(xadc.xnet.xsw3.tref) v(xadc.xnet.xsw4.a) v(xadc.xnet.xsw4.gc) v(xadc.xnet.xsw4.gc1)
.save v(xadc.xnet.xsw4.gc2) v(xadc.xnet.xsw4.gc3) v(xadc.xnet.xsw4.gc4) v(xadc.xnet.xsw4.gn) v(xadc.xnet.xsw4.gn1) v(xadc.xnet.xsw4.gn2)
.save v(xadc.xnet.xsw4.gp) v(xadc.xnet.xsw4.gp1) v(xadc.xnet.xsw4.gp2) v(xadc.xnet.xsw4.hib) v(xadc.xnet.xsw4.lob) v(xadc.xnet.xsw4.sn)
.save v(xadc.xnet.xsw4.sp) v(xadc.xnet.xsw4.tref) v(xadc.xnet.xsw5.a) v(xadc.xnet.xsw5.gc) v(xadc.xnet.xsw5.gc1) v(xadc.xnet.xsw5.gc2)
.save v(xadc.xnet.xsw5.gc3) v(xadc.xnet.xsw5.gc4) v(xadc.xnet.xsw5.gn) v(xadc.xnet.xsw5.gn1) v(xadc.xnet.xsw5.gn2) v(xadc.xnet.xsw5.gp)
.save v(xadc.xnet.xsw5.gp1) v(xadc.xnet.xsw5.gp2) v(xadc.xnet.xsw5.hib) v(xadc.xnet.xsw5.lob) v(xadc.xnet.xsw5.sn) v(xadc.xnet.xsw5.sp)
.save v(xadc.xnet.xsw5.tref) v(xadc.xnet.xsw6.a) v(xadc.xnet.xsw6.gc) v(xadc.xnet.xsw6.gc1) v(xadc.xnet.xsw6.gc2) v(xadc.xnet.xsw6.gc3)
.save v(xadc.xnet.xsw6.gc4) v(xadc.xnet.xsw6.gn) v(xadc.xnet.xsw6.gn1) v(xadc.xnet.xsw6.gn2) v(xadc.xnet.xsw6.gp) v(xadc.xnet.xsw6.gp1)
.save v(xadc.xnet.xsw6.gp2) v(xadc.xnet.xsw6.hib) v(xadc.xnet.xsw6.lob) v(xadc.xnet.xsw6.sn) v(xadc.xnet.xsw6.sp) v(xadc.xnet.xsw6.tref)
.save v(xadc.xnet.xswd.a) v(xadc.xnet.xswd.gc) v(xadc.xnet.xswd.gc1) v(xadc.xnet.xswd.gc2) v(xadc.xnet.xswd.gc3) v(xadc.xnet.xswd.gc4)
.save v(xadc.xnet.xswd.gn) v(xadc.xnet.xswd.gn1) v(xadc.xnet.xswd.gn2) v(xadc.xnet.xswd.gp) v(xadc.xnet.xswd.gp1) v(xadc.xnet.xswd.gp2)
.save v(xadc.xnet.xswd.hib) v(xadc.xnet.xswd.lob) v(xadc.xnet.xswd.sn) v(xadc.xnet.xswd.sp) v(xadc.xnet.xswd.tref) v(xadc.xrefcm.cn)
.save v(xadc.xrefcm.cp) v(xadc.xrefcm.f1) v(xadc.xrefcm.f2) v(xadc.xrefcm.fb) v(xadc.xrefcm.g) v(xadc.xrefcm.nb)
.save v(xadc.xrefcm.pb) v(xadc.xrefcm.ro) v(xadc.xrefcm.t) v(xadc.xrefcm.xl) v(xadc.xrefcm.y1) v(xadc.xrefcm.y2)
.save v(xadc.xrefn.cn) v(xadc.xrefn.cp) v(xadc.xrefn.f1) v(xadc.xrefn.f2) v(xadc.xrefn.fb) v(xadc.xrefn.g)
.save v(xadc.xrefn.nb) v(xadc.xrefn.pb) v(xadc.xrefn.ro) v(xadc.xrefn.t) v(xadc.xrefn.xl) v(xadc.xrefn.y1)
.save v(xadc.xrefn.y2) v(xadc.xrefp.cn) v(xadc.xrefp.cp) v(xadc.xrefp.f1) v(xadc.xrefp.f2) v(xadc.xrefp.fb)
.save v(xadc.xrefp.g) v(xadc.xrefp.nb) v(xadc.xrefp.pb) v(xadc.xrefp.ro) v(xadc.xrefp.t) v(xadc.xrefp.xl)
.save v(xadc.xrefp.y1) v(xadc.xrefp.y2)
