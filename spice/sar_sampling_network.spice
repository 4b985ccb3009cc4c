* Sampling network: level shifters, top-plate and bottom-plate switches, capacitor arrays
.subckt sar_sampling_network VINP VINN TRK TRKT HI6 HI5 HI4 HI3 HI2 HI1 HI0 LO6 LO5 LO4 LO3 LO2 LO1 LO0
+ VREFP VCM VREFN TOPP TOPN VDD VDDH VSS

* Level shifters to VDDH
* OUT's rising edge of the HI and LO shifters starts every DAC step, so they get a 10u
* pull-up and 1.5 times the pull-downs, which brings the MSB switch gate 0.18 ns earlier
* at fast_hot_low_supply. TRK and TRKT keep the default sizes, which set the sampling edge.
XLSTRK TRK TRKH TRKHB VDD VDDH VSS sar_lvlshift
XLSTRKT TRKT TRKTH TRKTHB VDD VDDH VSS sar_lvlshift
XLSHI6 HI6 HI6H HI6HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSHI5 HI5 HI5H HI5HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSHI4 HI4 HI4H HI4HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSHI3 HI3 HI3H HI3HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSHI2 HI2 HI2H HI2HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSHI1 HI1 HI1H HI1HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSHI0 HI0 HI0H HI0HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSLO6 LO6 LO6H LO6HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSLO5 LO5 LO5H LO5HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSLO4 LO4 LO4H LO4HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSLO3 LO3 LO3H LO3HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSLO2 LO2 LO2H LO2HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSLO1 LO1 LO1H LO1HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u
XLSLO0 LO0 LO0H LO0HB VDD VDDH VSS sar_lvlshift params: wout=10u wdown=18u

* Top-plate switches
XSAMPP TOPP VCM TRKTH TRKTHB VDDH VSS sar_sampler
XSAMPN TOPN VCM TRKTH TRKTHB VDDH VSS sar_sampler

* Bottom-plate switches, one cell for the P and N capacitor of each bit
XSW6 BP6 BN6 VINP VINN TRKH HI6H LO6H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=64
XSW5 BP5 BN5 VINP VINN TRKH HI5H LO5H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=32
XSW4 BP4 BN4 VINP VINN TRKH HI4H LO4H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=16
XSW3 BP3 BN3 VINP VINN TRKH HI3H LO3H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=8
XSW2 BP2 BN2 VINP VINN TRKH HI2H LO2H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=4
XSW1 BP1 BN1 VINP VINN TRKH HI1H LO1H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=2
XSW0 BP0 BN0 VINP VINN TRKH HI0H LO0H VREFP VCM VREFN VDDH VSS sar_dacsw params: units=1
XSWD BPD BND VINP VINN TRKH VSS VSS VREFP VCM VREFN VDDH VSS sar_dacsw params: units=1

* Capacitor arrays
XDAC TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VSS sar_capdac

* Estimated routes from the array's edge to the switches, the sampler and the
* comparator, which the array's extraction does not hold: about 40 um of Metal3
* for each bit line and 60 um of TopMetal2 for each top plate
XWTOPP TOPP VSS cparasitic c=6f
XWTOPN TOPN VSS cparasitic c=6f
XWBP6 BP6 VSS cparasitic c=4f
XWBP5 BP5 VSS cparasitic c=4f
XWBP4 BP4 VSS cparasitic c=4f
XWBP3 BP3 VSS cparasitic c=4f
XWBP2 BP2 VSS cparasitic c=4f
XWBP1 BP1 VSS cparasitic c=4f
XWBP0 BP0 VSS cparasitic c=4f
XWBPD BPD VSS cparasitic c=4f
XWBN6 BN6 VSS cparasitic c=4f
XWBN5 BN5 VSS cparasitic c=4f
XWBN4 BN4 VSS cparasitic c=4f
XWBN3 BN3 VSS cparasitic c=4f
XWBN2 BN2 VSS cparasitic c=4f
XWBN1 BN1 VSS cparasitic c=4f
XWBN0 BN0 VSS cparasitic c=4f
XWBND BND VSS cparasitic c=4f

* Estimated wire loads of the switch controls
XWTRK TRKH VSS cparasitic c=10f
XWTRKT TRKTH VSS cparasitic c=10f
XWTRKTB TRKTHB VSS cparasitic c=10f
XWHI6 HI6H VSS cparasitic c=10f
XWHI5 HI5H VSS cparasitic c=10f
XWHI4 HI4H VSS cparasitic c=10f
XWHI3 HI3H VSS cparasitic c=10f
XWHI2 HI2H VSS cparasitic c=10f
XWHI1 HI1H VSS cparasitic c=10f
XWHI0 HI0H VSS cparasitic c=10f
XWLO6 LO6H VSS cparasitic c=10f
XWLO5 LO5H VSS cparasitic c=10f
XWLO4 LO4H VSS cparasitic c=10f
XWLO3 LO3H VSS cparasitic c=10f
XWLO2 LO2H VSS cparasitic c=10f
XWLO1 LO1H VSS cparasitic c=10f
XWLO0 LO0H VSS cparasitic c=10f
.ends sar_sampling_network
