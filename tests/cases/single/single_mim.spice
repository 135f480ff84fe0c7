* ----------------------------------------------------------------------------
* single_mim.spice  single device for the rule decks
* ----------------------------------------------------------------------------

.subckt single_mim T B
xc1 T B sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends
