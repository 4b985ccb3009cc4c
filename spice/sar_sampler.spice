* Top-plate sampling switch
.subckt sar_sampler TOP VCM TRKH TRKHB VDDH VSS

* Local gate drivers. The main switch opens on the rising TRKHB, the level shifter's
* fast edge, which keeps it ahead of the input switches in sar_dacsw. The dummy
* follows TRKH and so closes just after the main switch has opened.
XMGP g TRKHB VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGN g TRKHB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMHP gb TRKH VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHN gb TRKH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* main switch, 20u for about 100 ohm at ff_hot, 0.08 ns on the 0.8 pF array
XMN TOP g VCM VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* With its bulk on VDDH and VSG near 0.6 V this PMOS hardly conducts, so it is kept
* small.
XMP TOP gb VCM VDDH sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dummy, half the main switch, takes back the channel charge dumped on TOP
XMD TOP gb TOP VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends sar_sampler
