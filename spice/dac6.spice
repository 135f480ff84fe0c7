* ----------------------------------------------------------------------------
* dac6.spice  6-bit PMOS steering DAC, bias taps and SAFE
* ----------------------------------------------------------------------------

.subckt dac6 VDDH VDDL VSS IREF EN EN_B D0 D1 D2 D3 D4 D5
+ D0_B D1_B D2_B D3_B D4_B D5_B IOUT VBP VBN SAFE SAFE_L

* ----------------------------------------------------------------------------
* Reference diode and VBP
* ----------------------------------------------------------------------------

* pin resistor
xrpin     IREF     VBP      VSS      sky130_fd_pr__res_high_po w=0.69 l=1.06  $ about 1 kOhm at a characterised width, keeps pin capacitance off VBP

* 16 units
xref01    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DAC unit, 16 of them carry 29.8 uA
xref02    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref03    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref04    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref05    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref06    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref07    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref08    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref09    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref10    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref11    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref12    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref13    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref14    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref15    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xref16    VBP      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP decoupling
xcvbp     VBP      VDDH     sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF against EN kicks

* ----------------------------------------------------------------------------
* Enable of the unit gate line
* ----------------------------------------------------------------------------

* The gate line is reconnected through a weak gate on purpose. Its 3 pF then
* settles over about 4 us, and VBP steps by 60 mV to 90 mV instead of 0.3 V.
xengn     GATE     EN       VBP      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, see above
xengp     GATE     EN_B     VBP      VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, see above
xenoff    GATE     EN       VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong, units off within 0.1 us

* late strong connection
* Through the weak gate alone the line follows its capacitance above about
* 100 kHz, and its share to ground lets VDDH ripple into the units. RAMP
* crosses the inverter about 3.5 us after EN, once the line has settled to
* within a few mV, and a strong gate then holds the line at VBP. The half of
* each pair driven by EN or EN_B opens the path as EN falls, before xenoff
* conducts.
xdlys     DLYS     VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.2 uA into xcdly
xdlyen    RAMP     EN_B     DLYS     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlyrst   RAMP     EN_B     VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears RAMP while EN is low
xcdly     RAMP     VSS      sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ about 0.5 pF, 3.1 us to 4.1 us to the inverter
xramp1p   RAMP_B   RAMP     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits crowbar current on the slow ramp
xramp1n   RAMP_B   RAMP     VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp2p   LATE     RAMP_B   VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp2n   LATE     RAMP_B   VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlaten1   GATE     EN       LATEN    VSS      sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few kOhm, line pole above 10 MHz
xlaten2   LATEN    LATE     VBP      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatep1   GATE     EN_B     LATEP    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ carries the line where VBP is high (ff)
xlatep2   LATEP    RAMP_B   VBP      VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Unit current sources
* ----------------------------------------------------------------------------

* bit 0
xu0_01    TAIL0    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 um2 for about 0.9% unit sigma

* bit 1
xu1_01    TAIL1    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1_02    TAIL1    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
xu2_01    TAIL2    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_02    TAIL2    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_03    TAIL2    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_04    TAIL2    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
xu3_01    TAIL3    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_02    TAIL3    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_03    TAIL3    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_04    TAIL3    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_05    TAIL3    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_06    TAIL3    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_07    TAIL3    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_08    TAIL3    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
xu4_01    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_02    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_03    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_04    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_05    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_06    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_07    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_08    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_09    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_10    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_11    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_12    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_13    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_14    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_15    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_16    TAIL4    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5
xu5_01    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_02    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_03    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_04    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_05    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_06    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_07    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_08    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_09    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_10    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_11    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_12    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_13    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_14    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_15    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_16    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_17    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_18    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_19    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_20    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_21    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_22    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_23    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_24    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_25    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_26    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_27    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_28    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_29    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_30    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_31    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_32    TAIL5    GATE     VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Steering pairs and dump branch
* ----------------------------------------------------------------------------

* With the gate at VSS and the n-well at VDDH, the on switch saturates and holds
* its tail at 1.55 V to 1.85 V whatever the IOUT or dump voltage.
xon0      IOUT     D0_B     TAIL0    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W follows the bit weight
xoff0     DUMP     D0       TAIL0    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1      IOUT     D1_B     TAIL1    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff1     DUMP     D1       TAIL1    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xon2      IOUT     D2_B     TAIL2    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff2     DUMP     D2       TAIL2    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xon3      IOUT     D3_B     TAIL3    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff3     DUMP     D3       TAIL3    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xon4      IOUT     D4_B     TAIL4    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=16    l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58
xoff4     DUMP     D4       TAIL4    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=16    l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58
xon5      IOUT     D5_B     TAIL5    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=32    l=1    ad=9.28 as=9.28 pd=64.58 ps=64.58
xoff5     DUMP     D5       TAIL5    VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=32    l=1    ad=9.28 as=9.28 pd=64.58 ps=64.58

* dump diode
xdump     DUMP     DUMP     VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=20    l=2    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1.25 V to 1.32 V at 117 uA, like the sink input

* ----------------------------------------------------------------------------
* VBN tap
* ----------------------------------------------------------------------------

xvbn1     VBN      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit each
xvbn2     VBN      VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbnd     VBN      VBN      VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=2     l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the size the level shifters mirror

* ----------------------------------------------------------------------------
* VDDL detector
* ----------------------------------------------------------------------------

* threshold comparison
* SENSE holds about 150 fF, mostly xcstart, against a unit current, so it lags
* a fast VDDL ramp. At 14 mV/us each threshold moves out by 15 mV to 20 mV,
* and the hysteresis seen is about 80 mV.
xdet      SENSE    VDDL     VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.86 uA at about 1.45 V, near zero TC
xload     SENSE    VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit
xhyst     HYST     VBP      VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 37 mV to 52 mV of hysteresis on a slow ramp
xhysts    SENSE    TRIP_B   HYST     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up start
* SENSE is coupled to VDDH, so SAFE comes up high during a VDDH ramp even
* before IREF flows.
xcstart   SENSE    VDDH     sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ about 130 fF

* output buffer
xi1p      TRIP_B   SENSE    VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits crowbar current
xi1n      TRIP_B   SENSE    VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p      SAFE     TRIP_B   VDDH     VDDH     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives about 200 fF of resets
xi2n      SAFE     TRIP_B   VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAFE at VDDL levels, the sequencer's reset
* The PMOS sit in an n-well of their own on VDDL. On a VDDH well the body
* effect would leave them barely on at the release point of VDDL.
xsl1p     SAFEL_B  SAFE     VDDL     VDDL     sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off with SAFE at VDDH above its source
xsl1n     SAFEL_B  SAFE     VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl2p     SAFE_L   SAFEL_B  VDDL     VDDL     sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a few ns into the sequencer's reset tree
xsl2n     SAFE_L   SAFEL_B  VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dac6
