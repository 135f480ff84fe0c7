* Torvel model: H-bridge handovers through its level shifters, sink and load

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vsafe safe 0 0

* VBP from the reference diode of 16 DAC units, and 63 units into the sink
iref vbp 0 29.8u
xref vbp vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunits iin vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=63 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBN from two DAC units into the diode that dac6 uses
ibn  vddh vbn 3.72u
xbnd vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Controls: buffer and level shifter for each switch of the bridge
* ----------------------------------------------------------------------------

* Cathodic first, as the sequencer runs it: ARM until 0.5 us, then FIRST,
* GAP, SECOND and TAIL for 1 us each. 1 ns edges, as from the sequencer's
* bridges.
vc_top_a  c_top_a  0 pwl(0 {vddl} 0.5u {vddl} 0.501u 0 2.5u 0 2.501u {vddl} 3.5u {vddl} 3.501u 0)
vc_top_b  c_top_b  0 pwl(0 0 0.5u 0 0.501u {vddl} 2.5u {vddl} 2.501u 0)
vc_bot_a  c_bot_a  0 pwl(0 0 0.5u 0 0.501u {vddl} 1.5u {vddl} 1.501u 0)
vc_bot_b  c_bot_b  0 pwl(0 0 2.5u 0 2.501u {vddl} 3.5u {vddl} 3.501u 0)
vc_dummy  c_dummy  0 pwl(0 {vddl} 0.5u {vddl} 0.501u 0 1.5u 0 1.501u {vddl} 2.5u {vddl} 2.501u 0 3.5u 0 3.501u {vddl})

xbuf_top_a c_top_a 0 0 vddl vddl b_top_a sky130_fd_sc_hd__buf_2
xbuf_top_b c_top_b 0 0 vddl vddl b_top_b sky130_fd_sc_hd__buf_2
xbuf_bot_a c_bot_a 0 0 vddl vddl b_bot_a sky130_fd_sc_hd__buf_2
xbuf_bot_b c_bot_b 0 0 vddl vddl b_bot_b sky130_fd_sc_hd__buf_2
xbuf_dummy c_dummy 0 0 vddl vddl b_dummy sky130_fd_sc_hd__buf_2

xls_top_a vddh vddl 0 vbn safe b_top_a h_top_a hb_top_a lvlshift
xls_top_b vddh vddl 0 vbn safe b_top_b h_top_b hb_top_b lvlshift
xls_bot_a vddh vddl 0 vbn safe b_bot_a h_bot_a hb_bot_a lvlshift
xls_bot_b vddh vddl 0 vbn safe b_bot_b h_bot_b hb_bot_b lvlshift
xls_dummy vddh vddl 0 vbn safe b_dummy h_dummy hb_dummy lvlshift

* Each latch starts in the state of its input at time 0
.nodeset v(xls_top_a.x)=0 v(xls_top_a.y)={vdd} v(xls_dummy.x)=0 v(xls_dummy.y)={vdd}
.nodeset v(xls_top_b.x)={vdd} v(xls_top_b.y)=0 v(xls_bot_a.x)={vdd} v(xls_bot_a.y)=0
.nodeset v(xls_bot_b.x)={vdd} v(xls_bot_b.y)=0

* ----------------------------------------------------------------------------
* Sink, bridge, discharge switch and electrode
* ----------------------------------------------------------------------------

xsink   vddh 0 iin snk vbp rgc_sink
xbridge vddh 0 ela elb snk h_top_a h_top_b h_bot_a h_bot_b h_dummy hbridge
vdis    h_dis 0 0
xdis    vddh 0 ela elb h_dis safe discharge
rload   ela elb 1k

* wire loads of stim_core
cw_iin   iin     0 60f
cw_snk   snk     0 120f
cw_ela   ela     0 250f
cw_elb   elb     0 250f
cw_vbp   vbp     0 80f
cw_vbn   vbn     0 200f
cw_safe  safe    0 200f
cw_top_a h_top_a 0 40f
cw_top_b h_top_b 0 40f
cw_bot_a h_bot_a 0 40f
cw_bot_b h_bot_b 0 40f
cw_dummy h_dummy 0 40f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* The tolerance of the pulse bench
option reltol=1e-3
save v(ela) v(elb) v(snk) v(c_bot_a) v(h_bot_a) v(vddh)
tran 0.1n 4.5u 0 20n
let load = (v(ela) - v(elb)) / 1k
wrdata bridge_block.dat load v(ela) v(elb) v(snk) v(c_bot_a) v(h_bot_a) v(vddh)
.endc
