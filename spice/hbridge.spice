* ----------------------------------------------------------------------------
* hbridge.spice  electrode H-bridge with dummy leg and drivers
* ----------------------------------------------------------------------------

.subckt hbridge VDDH VSS ELA ELB SNK TOP_A TOP_B BOT_A BOT_B DUMMY

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

xptopa     ELA       GTOPA     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=260   l=0.5  ad=75.4   as=75.4   pd=520.58  ps=520.58  $ under 50 mV at 1.17 mA and VDDH 3.0 V, every corner
xptopb     ELB       GTOPB     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=260   l=0.5  ad=75.4   as=75.4   pd=520.58  ps=520.58  $ as xptopa
xnbota     ELA       GBOTA     SNK       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=130   l=0.5  ad=37.7   as=37.7   pd=260.58  ps=260.58  $ under 50 mV at 1.17 mA with Vgs of 2.2 V, every corner
xnbotb     ELB       GBOTB     SNK       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=130   l=0.5  ad=37.7   as=37.7   pd=260.58  ps=260.58  $ as xnbota

* ----------------------------------------------------------------------------
* Dummy leg
* ----------------------------------------------------------------------------

* The leg copies a diagonal: a PMOS switch, a resistor in place of the load,
* and an NMOS as large as a bottom switch. With the same NMOS, SNK sits at the
* same source-follower limit as in a phase at every code.
xpdummy    DUMMYTOP  GDUMP     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=40    l=0.5  ad=11.6   as=11.6   pd=80.58   ps=80.58   $ about 0.2 V at full scale, taken off the resistor
xrdummy    DUMMYTOP  DUMMYBOT  VSS                 sky130_fd_pr__res_high_po     w=5.73  l=14                                             $ 860 Ohm, with xpdummy about a 1 kOhm load and a top switch
xndummy    DUMMYBOT  GDUMN     SNK       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=130   l=0.5  ad=37.7   as=37.7   pd=260.58  ps=260.58  $ same as a bottom switch

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

* Each command passes through hbridge_hold, which turns a switch on at once
* and off about 20 ns late, so the new path conducts before the old one opens.

xholdtopa VDDH VSS TOP_A ONTOPA hbridge_hold
xholdtopb VDDH VSS TOP_B ONTOPB hbridge_hold
xholdbota VDDH VSS BOT_A ONBOTA hbridge_hold
xholdbotb VDDH VSS BOT_B ONBOTB hbridge_hold
xholddum  VDDH VSS DUMMY ONDUM  hbridge_hold

* top gates
xptopa_d   GTOPA     ONTOPA    VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58   $ gate of 260 um in a few ns
xntopa_d   GTOPA     ONTOPA    VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58   $ gate of 260 um in a few ns
xptopb_d   GTOPB     ONTOPB    VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58   $ as xptopa_d
xntopb_d   GTOPB     ONTOPB    VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58   $ as xntopa_d

* bottom gates, two stages
xpbota_p   PREBOTA   ONBOTA    VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ taper of about five
xnbota_p   PREBOTA   ONBOTA    VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ taper of about five
xpbota_d   GBOTA     PREBOTA   VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=20    l=0.5  ad=5.8    as=5.8    pd=40.58   ps=40.58   $ gate of 130 um in a few ns
xnbota_d   GBOTA     PREBOTA   VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58   $ gate of 130 um in a few ns
xpbotb_p   PREBOTB   ONBOTB    VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ as xpbota_p
xnbotb_p   PREBOTB   ONBOTB    VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ as xnbota_p
xpbotb_d   GBOTB     PREBOTB   VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=20    l=0.5  ad=5.8    as=5.8    pd=40.58   ps=40.58   $ as xpbota_d
xnbotb_d   GBOTB     PREBOTB   VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58   $ as xnbota_d

* dummy gates
xpdum_d    GDUMP     ONDUM     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ gate of 40 um in a few ns
xndum_d    GDUMP     ONDUM     VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ gate of 40 um in a few ns
xpdumn_p   PREDUMN   ONDUM     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ as xpbota_p
xndumn_p   PREDUMN   ONDUM     VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ as xnbota_p
xpdumn_d   GDUMN     PREDUMN   VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=20    l=0.5  ad=5.8    as=5.8    pd=40.58   ps=40.58   $ as xpbota_d
xndumn_d   GDUMN     PREDUMN   VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58   $ as xnbota_d

.ends hbridge

* ----------------------------------------------------------------------------
* Hold cell
* ----------------------------------------------------------------------------

* OUT is IN OR a delayed copy of IN, so it rises with IN and falls late
.subckt hbridge_hold VDDH VSS IN OUT

* fast and slow inverted copies
xpfast     FAST      IN        VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ plain inverter
xnfast     FAST      IN        VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ plain inverter
xpslow     SLOW      IN        VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.122  as=0.122  pd=1.42    ps=1.42    $ weak, sets the hold time with xcslow
xnslow     SLOW      IN        VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ clears SLOW quickly
xcslow     VDDH      SLOW      VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=4    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ gate capacitor, stays inverted over the whole ramp

* NAND of the two
xpnand1    OUT       FAST      VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ drives the next gate stage
xpnand2    OUT       SLOW      VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ drives the next gate stage
xnnand1    OUT       FAST      NANDMID   VSS       sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ series pair
xnnand2    NANDMID   SLOW      VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ series pair

.ends hbridge_hold
