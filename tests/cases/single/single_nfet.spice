* ----------------------------------------------------------------------------
* single_nfet.spice  single device for the rule decks
* ----------------------------------------------------------------------------

.subckt single_nfet S D G VSS
xm1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
.ends
