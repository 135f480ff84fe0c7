* ----------------------------------------------------------------------------
* discharge.spice  electrode shorting switch and its driver
* ----------------------------------------------------------------------------

.subckt discharge VDDH VSS ELA ELB DIS SAFE

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------

xnshort    ELA       GATEN     ELB       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=100   l=0.5  ad=29     as=29     pd=200.58  ps=200.58  $ sets the worst case, about 120 Ohm mid-range at ss_cold where the PMOS is off
xpshort    ELA       GATEP     ELB       VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=200   l=0.5  ad=58     as=58     pd=400.58  ps=400.58  $ holds the top of the range near 35 Ohm, where the NMOS fades

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------

* NOR of DIS and SAFE
xpnor1     NORMID    DIS       VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ series pair
xpnor2     NOROUT    SAFE      NORMID    VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ series pair
xnnor1     NOROUT    DIS       VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ light input load
xnnor2     NOROUT    SAFE      VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ light input load

* OR of DIS and SAFE
xpbuf      OROUT     NOROUT    VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ taper of about four
xnbuf      OROUT     NOROUT    VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ taper of about four

* gate drivers
xpgaten    GATEN     NOROUT    VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ NMOS gate of 100 um in a few ns
xngaten    GATEN     NOROUT    VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ NMOS gate of 100 um in a few ns
xpgatep    GATEP     OROUT     VDDH      VDDH      sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ PMOS gate of 200 um in a few ns
xngatep    GATEP     OROUT     VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ PMOS gate of 200 um in a few ns

.ends discharge
