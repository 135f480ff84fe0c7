* ----------------------------------------------------------------------------
* schematic_wires.inc  estimated wire loads of dac6 and discharge
* ----------------------------------------------------------------------------

* Only a schematic run of the stage includes this file (see
* signoff/schematic/torvel_schematic.toml): a drawn block brings its own wires
* from extraction. The nodes are those of the stage instance xdut.

* dac6
cw_dac_gate   xdut.xdac.gate    0  80f
cw_dac_tail5  xdut.xdac.tail5   0  40f
cw_dac_tail4  xdut.xdac.tail4   0  25f
cw_dac_dump   xdut.xdac.dump    0  30f
cw_dac_sense  xdut.xdac.sense   0  5f

* discharge
cw_dis_gaten  xdut.xdis.gaten   0  20f
cw_dis_gatep  xdut.xdis.gatep   0  20f
