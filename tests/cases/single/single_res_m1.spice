* ----------------------------------------------------------------------------
* single_res_m1.spice  single device for the rule decks
* ----------------------------------------------------------------------------

.subckt single_res_m1 A B
xr1 A B sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
.ends
