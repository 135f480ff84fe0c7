* ----------------------------------------------------------------------------
* rgc_sink.spice  regulated-cascode 1:10 NMOS current sink
* ----------------------------------------------------------------------------

.subckt rgc_sink VDDH VSS IIN OUT VBP

* ----------------------------------------
* Mirror input, cascode diode
* ----------------------------------------
* W/L of 20 keeps Vdsat near 0.2 V at 58.6 uA a unit, with drains near 0.3 V
xm1_1   ref    IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm1_2   ref    IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
* same unit as M4, so ref tracks x without a systematic offset
xm3_1   IIN    vbc    ref    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm3_2   IIN    vbc    ref    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6

* ----------------------------------------
* Mirror output, ten times wider
* ----------------------------------------
* 20 units of 80 um2 (1600 um2) for the 1:10 matching
xm2_1   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_2   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_3   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_4   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_5   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_6   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_7   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_8   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_9   x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_10  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_11  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_12  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_13  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_14  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_15  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_16  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_17  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_18  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_19  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
xm2_20  x      IIN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=40      l=2       ad=11.6   as=11.6   pd=80.58  ps=80.58
* Vdsat about 0.13 V at 1.17 mA for headroom at OUT 0.6 V, L of 1 um for gm*ro
xm4_1   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_2   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_3   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_4   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_5   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_6   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_7   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_8   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_9   OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_10  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_11  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_12  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_13  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_14  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_15  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_16  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_17  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_18  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_19  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6
xm4_20  OUT    vcg    x      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=50      l=1       ad=14.5   as=14.5   pd=100.6  ps=100.6

* ----------------------------------------
* Cascode gate bias
* ----------------------------------------
* one DAC unit into a long diode puts ref near 0.3 V at full scale
xmb1    vbc    VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmb2    vbc    vbc    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1       l=8       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------
* Auxiliary amplifier
* ----------------------------------------
* tail of 12 DAC units (22.4 uA)
xmt_1   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_2   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_3   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_4   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_5   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_6   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_7   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_8   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_9   tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_10  tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_11  tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
xmt_12  tail   VBP    VDDH   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=2       l=8       ad=0.58   as=0.58   pd=4.58   ps=4.58
* The pair's n-well goes to VDDH, not to tail. With the well at its source the
* threshold drops and the pair enters triode at code 63 (tt and ff_hot).
* wide pair for gm at 11 uA a side, L = 4 um for amplifier gain
xmpa    vcg    xsense tail   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=60      l=4       ad=17.4   as=17.4   pd=120.6  ps=120.6
xmpb    mirror ref    tail   VDDH   sky130_fd_pr__pfet_g5v0d10v5 w=60      l=4       ad=17.4   as=17.4   pd=120.6  ps=120.6
* The pair reads X through a short piece of metal 1, so the loop bench can
* place its test source across it and measure the loop gain closed.
rprobe  x      xsense sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
* mirror load, long for low gds
xmna    vcg    mirror VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=4       l=4       ad=1.16   as=1.16   pd=8.58   ps=8.58
xmnb    mirror mirror VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=4       l=4       ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------
* Compensation
* ----------------------------------------
* about 0.55 pF, so the crossover stays well below the x pole at code 1
xcc     vcg    VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends rgc_sink
