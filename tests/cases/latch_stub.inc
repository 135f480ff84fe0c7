* ----------------------------------------------------------------------------
* latch_stub.inc  stand-in stage for the latch check tests
* ----------------------------------------------------------------------------

* Each shifter output copies its input at 3.3 V swing, or its inverse where
* flip_NAME is 1. No transistor is simulated.
.param flip_d0=0 flip_d1=0 flip_d2=0 flip_d3=0 flip_d4=0 flip_d5=0 flip_dac_en=0
+ flip_top_a=0 flip_top_b=0 flip_bot_a=0 flip_bot_b=0 flip_dummy=0 flip_dis=0

.subckt latch_stub b_d0 b_d1 b_d2 b_d3 b_d4 b_d5 b_dac_en b_top_a b_top_b
+ b_bot_a b_bot_b b_dummy b_dis
bh_d0      h_d0      0 v = {3.3/1.8} * (flip_d0 * 1.8 + (1 - 2 * flip_d0) * v(b_d0))
bhb_d0     hb_d0     0 v = 3.3 - v(h_d0)
bh_d1      h_d1      0 v = {3.3/1.8} * (flip_d1 * 1.8 + (1 - 2 * flip_d1) * v(b_d1))
bhb_d1     hb_d1     0 v = 3.3 - v(h_d1)
bh_d2      h_d2      0 v = {3.3/1.8} * (flip_d2 * 1.8 + (1 - 2 * flip_d2) * v(b_d2))
bhb_d2     hb_d2     0 v = 3.3 - v(h_d2)
bh_d3      h_d3      0 v = {3.3/1.8} * (flip_d3 * 1.8 + (1 - 2 * flip_d3) * v(b_d3))
bhb_d3     hb_d3     0 v = 3.3 - v(h_d3)
bh_d4      h_d4      0 v = {3.3/1.8} * (flip_d4 * 1.8 + (1 - 2 * flip_d4) * v(b_d4))
bhb_d4     hb_d4     0 v = 3.3 - v(h_d4)
bh_d5      h_d5      0 v = {3.3/1.8} * (flip_d5 * 1.8 + (1 - 2 * flip_d5) * v(b_d5))
bhb_d5     hb_d5     0 v = 3.3 - v(h_d5)
bh_dac_en  h_dac_en  0 v = {3.3/1.8} * (flip_dac_en * 1.8 + (1 - 2 * flip_dac_en) * v(b_dac_en))
bhb_dac_en hb_dac_en 0 v = 3.3 - v(h_dac_en)
bh_top_a   h_top_a   0 v = {3.3/1.8} * (flip_top_a * 1.8 + (1 - 2 * flip_top_a) * v(b_top_a))
bhb_top_a  hb_top_a  0 v = 3.3 - v(h_top_a)
bh_top_b   h_top_b   0 v = {3.3/1.8} * (flip_top_b * 1.8 + (1 - 2 * flip_top_b) * v(b_top_b))
bhb_top_b  hb_top_b  0 v = 3.3 - v(h_top_b)
bh_bot_a   h_bot_a   0 v = {3.3/1.8} * (flip_bot_a * 1.8 + (1 - 2 * flip_bot_a) * v(b_bot_a))
bhb_bot_a  hb_bot_a  0 v = 3.3 - v(h_bot_a)
bh_bot_b   h_bot_b   0 v = {3.3/1.8} * (flip_bot_b * 1.8 + (1 - 2 * flip_bot_b) * v(b_bot_b))
bhb_bot_b  hb_bot_b  0 v = 3.3 - v(h_bot_b)
bh_dummy   h_dummy   0 v = {3.3/1.8} * (flip_dummy * 1.8 + (1 - 2 * flip_dummy) * v(b_dummy))
bhb_dummy  hb_dummy  0 v = 3.3 - v(h_dummy)
bh_dis     h_dis     0 v = {3.3/1.8} * (flip_dis * 1.8 + (1 - 2 * flip_dis) * v(b_dis))
bhb_dis    hb_dis    0 v = 3.3 - v(h_dis)
.ends latch_stub

* Inputs: code 42, cathodic diagonal on
vddl vddl 0 1.8
vddh vddh 0 3.3
vc_d0     b_d0     0 0
vc_d1     b_d1     0 1.8
vc_d2     b_d2     0 0
vc_d3     b_d3     0 1.8
vc_d4     b_d4     0 0
vc_d5     b_d5     0 1.8
vc_dac_en b_dac_en 0 1.8
vc_top_a  b_top_a  0 0
vc_top_b  b_top_b  0 1.8
vc_bot_a  b_bot_a  0 1.8
vc_bot_b  b_bot_b  0 0
vc_dummy  b_dummy  0 0
vc_dis    b_dis    0 0
