* ----------------------------------------------------------------------------
* single_pfet.spice  single device for the rule decks
* ----------------------------------------------------------------------------

.subckt single_pfet S D G VDDH
xm1 D G S VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
.ends
