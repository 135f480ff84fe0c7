* ----------------------------------------------------------------------------
* lvlshift.spice  VDDL to VDDH level shifter with safe reset
* ----------------------------------------------------------------------------

.subckt lvlshift VDDH VDDL VSS VBN SAFE IN OUT OUT_B

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

* cross-coupled pair
xplatchx   X         Y         VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=3    ad=0.122  as=0.122  pd=1.42    ps=1.42    $ long L, under 14 uA so a 33 uA limiter always wins
xplatchy   Y         X         VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=3    ad=0.122  as=0.122  pd=1.42    ps=1.42    $ matches xplatchx

* set branch, pulls X low while IN is high
xnlimitx   X         VBN       LIMITX    VSS       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=1    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ about 35 uA from VBN, small gate to spare VBN
xnenable   LIMITX    SAFE_B    ENABLE    VSS       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ full VDDH gate, small drop
xnset      ENABLE    IN        VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ gate at 1.3 V at ss_cold, still under 0.1 V drop

* Drive the source of the clear branch from IN, with its gate at VDDL, so no
* VDDL inverter is needed. It conducts only while IN is low, and its current
* returns through the input buffer.
xnlimity   Y         VBN       LIMITY    VSS       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=1    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ matches xnlimitx
xnclear    LIMITY    VDDL      IN        VSS       sky130_fd_pr__nfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ same drive as xnset

* ----------------------------------------------------------------------------
* Safe reset
* ----------------------------------------------------------------------------

* SAFE pulls Y low and opens the set branch, so OUT stays low whatever IN does
xnsafe     Y         SAFE      VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ far stronger than xplatchy
xpsafeinv  SAFE_B    SAFE      VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ drives one gate
xnsafeinv  SAFE_B    SAFE      VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58    ps=1.58    $ drives one gate

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

* OUT from X
xpoutx1    OUTX1     X         VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum, light load on X
xnoutx1    OUTX1     X         VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum, light load on X
xpoutx2    OUTX2     OUTX1     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ taper of about four
xnoutx2    OUTX2     OUTX1     VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ taper of about four
xpoutx3    OUT       OUTX2     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ 100 fF edges under 0.5 ns
xnoutx3    OUT       OUTX2     VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ 100 fF edges under 0.5 ns

* OUT_B from Y
xpouty1    OUTY1     Y         VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42    ps=1.42    $ as xpoutx1
xnouty1    OUTY1     Y         VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42    ps=1.42    $ as xnoutx1
xpouty2    OUTY2     OUTY1     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ as xpoutx2
xnouty2    OUTY2     OUTY1     VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ as xnoutx2
xpouty3    OUT_B     OUTY2     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ as xpoutx3
xnouty3    OUT_B     OUTY2     VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ as xnoutx3

.ends lvlshift
