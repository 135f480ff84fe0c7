* ----------------------------------------------------------------------------
* schematic_wires.inc  estimated wire loads of the drawn blocks
* ----------------------------------------------------------------------------

* Only a schematic run of the stage includes this file (see
* signoff/schematic/torvel_schematic.toml), because a drawn block brings its
* own wires from extraction. The nodes are those of the stage instance xdut.

* dac6
cw_dac_gate   xdut.xdac.gate    0  80f
cw_dac_tail5  xdut.xdac.tail5   0  40f
cw_dac_tail4  xdut.xdac.tail4   0  25f
cw_dac_dump   xdut.xdac.dump    0  30f
cw_dac_sense  xdut.xdac.sense   0  5f

* discharge
cw_dis_gaten  xdut.xdis.gaten   0  20f
cw_dis_gatep  xdut.xdis.gatep   0  20f

* stim_core, between the blocks
cw_iout       xdut.iout         0  60f
cw_snk        xdut.snk          0  120f
cw_ela        ela               0  250f
cw_elb        elb               0  250f
cw_vbp        xdut.vbp          0  80f
cw_vbn        xdut.vbn          0  200f
cw_safe       xdut.safe         0  200f
cw_top_a      xdut.h_top_a      0  40f
cw_top_b      xdut.h_top_b      0  40f
cw_bot_a      xdut.h_bot_a      0  40f
cw_bot_b      xdut.h_bot_b      0  40f
cw_dummy      xdut.h_dummy      0  40f
cw_dis        xdut.h_dis        0  40f
