* ----------------------------------------------------------------------------
* core.inc  control buffers and the stage, without supplies
* ----------------------------------------------------------------------------

* Control buffers on VDDL, as the sequencer's own outputs would be
xbuf_d0     c_d0     0 0 vddl vddl b_d0     sky130_fd_sc_hd__buf_2
xbuf_d1     c_d1     0 0 vddl vddl b_d1     sky130_fd_sc_hd__buf_2
xbuf_d2     c_d2     0 0 vddl vddl b_d2     sky130_fd_sc_hd__buf_2
xbuf_d3     c_d3     0 0 vddl vddl b_d3     sky130_fd_sc_hd__buf_2
xbuf_d4     c_d4     0 0 vddl vddl b_d4     sky130_fd_sc_hd__buf_2
xbuf_d5     c_d5     0 0 vddl vddl b_d5     sky130_fd_sc_hd__buf_2
xbuf_dac_en c_dac_en 0 0 vddl vddl b_dac_en sky130_fd_sc_hd__buf_2
xbuf_top_a  c_top_a  0 0 vddl vddl b_top_a  sky130_fd_sc_hd__buf_2
xbuf_top_b  c_top_b  0 0 vddl vddl b_top_b  sky130_fd_sc_hd__buf_2
xbuf_bot_a  c_bot_a  0 0 vddl vddl b_bot_a  sky130_fd_sc_hd__buf_2
xbuf_bot_b  c_bot_b  0 0 vddl vddl b_bot_b  sky130_fd_sc_hd__buf_2
xbuf_dummy  c_dummy  0 0 vddl vddl b_dummy  sky130_fd_sc_hd__buf_2
xbuf_dis    c_dis    0 0 vddl vddl b_dis    sky130_fd_sc_hd__buf_2

.include dut.inc
