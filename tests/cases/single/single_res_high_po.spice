* ----------------------------------------------------------------------------
* single_res_high_po.spice  single device for the rule decks
* ----------------------------------------------------------------------------

.subckt single_res_high_po A B VSS
xr1 A B VSS sky130_fd_pr__res_high_po w=5.73 l=14
.ends
