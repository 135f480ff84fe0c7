* DAC alone: IOUT at code 63 into a diode the size of the sink's input side

* ----------------------------------------------------------------------------
* Supplies and reference, as in supplies.inc
* ----------------------------------------------------------------------------

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
iref iref 0 29.8u
rref iref 0 100meg

* ----------------------------------------------------------------------------
* Controls at VDDH swing, as from the level shifters: EN high, code 63
* ----------------------------------------------------------------------------

ven   en   0 {vdd}
ven_b en_b 0 0
vd0   d0   0 {vdd}
vd1   d1   0 {vdd}
vd2   d2   0 {vdd}
vd3   d3   0 {vdd}
vd4   d4   0 {vdd}
vd5   d5   0 {vdd}
vd0_b d0_b 0 0
vd1_b d1_b 0 0
vd2_b d2_b 0 0
vd3_b d3_b 0 0
vd4_b d4_b 0 0
vd5_b d5_b 0 0

xdut vddh vddl 0 iref en en_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+    iout_dac vbp vbn safe safe_l dac6

* ----------------------------------------------------------------------------
* Loads of the stage
* ----------------------------------------------------------------------------

* IOUT into the sink's input side, two units of 40 um by 2 um as a diode
viout iout_dac iout 0
xin   iout iout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* VBP into the sink's 12 tail units and its cascode bias source
xlvbp 0 vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBN into the two limiters of each of the 13 level shifters
xlvbn 0 vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=26 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SAFE into the reset devices of the 13 level shifters and the discharge NOR
xlsn1 0    safe 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 m=13 ad=0.29  as=0.29  pd=2.58 ps=2.58
xlsn2 0    safe 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 m=13 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlsp  vddh safe vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 m=13 ad=0.29  as=0.29  pd=2.58 ps=2.58
xldn  0    safe 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5      ad=0.29  as=0.29  pd=2.58 ps=2.58
xldp  vddh safe vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5      ad=0.58  as=0.58  pd=4.58 ps=4.58

* SAFE_L into the sequencer's reset, a buffer of the standard cells on VDDL
xlrst safe_l 0 0 vddl vddl rst sky130_fd_sc_hd__buf_2

* the stage's wires between blocks, as MIMs of about its estimates
* (IOUT 60 fF, VBP 80 fF, VBN 200 fF, SAFE 200 fF)
xwiout iout 0 sky130_fd_pr__cap_mim_m3_1 w=5  l=5
xwvbp  vbp  0 sky130_fd_pr__cap_mim_m3_1 w=6  l=6
xwvbn  vbn  0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xwsafe safe 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Full-scale current, from a transient
* ----------------------------------------------------------------------------

* A failed operating point would silently become a transient one, so the
* figure is the mean over the last 5 us of a 20 us transient, long after the
* enable's ramp (about 4 us) has joined the gate line to VBP.
.control
save i(viout) v(vbp) v(safe)
tran 10n 20u
meas tran iout_mean avg i(viout) from=15u to=20u
let iout_ua = iout_mean * 1e6
print iout_ua
.endc
