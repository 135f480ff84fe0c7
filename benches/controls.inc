* ----------------------------------------------------------------------------
* controls.inc  code, polarity, static controls and latch nodesets
* ----------------------------------------------------------------------------

* Code, polarity and enable; each deck sets code and cathodic
.param bit_dac_en=1 bit_dummy=0 bit_dis=0
.param bit_top_a={1 - cathodic} bit_bot_b={1 - cathodic}
.param bit_top_b={cathodic} bit_bot_a={cathodic}
.param bit_d0={floor((code + 0.25)/1) - 2*floor((code + 0.25)/2)}
.param bit_d1={floor((code + 0.25)/2) - 2*floor((code + 0.25)/4)}
.param bit_d2={floor((code + 0.25)/4) - 2*floor((code + 0.25)/8)}
.param bit_d3={floor((code + 0.25)/8) - 2*floor((code + 0.25)/16)}
.param bit_d4={floor((code + 0.25)/16) - 2*floor((code + 0.25)/32)}
.param bit_d5={floor((code + 0.25)/32) - 2*floor((code + 0.25)/64)}

* Enable, dummy leg and discharge switch
vc_dac_en c_dac_en 0 {vddl * bit_dac_en}
vc_dummy  c_dummy  0 {vddl * bit_dummy}
vc_dis    c_dis    0 {vddl * bit_dis}

* Each latch starts in the state its input asks for. X is low and Y high
* while the input is high.
.nodeset v(xdut.xls_d0.x)={vdd * (1 - bit_d0)} v(xdut.xls_d0.y)={vdd * bit_d0}
.nodeset v(xdut.xls_d1.x)={vdd * (1 - bit_d1)} v(xdut.xls_d1.y)={vdd * bit_d1}
.nodeset v(xdut.xls_d2.x)={vdd * (1 - bit_d2)} v(xdut.xls_d2.y)={vdd * bit_d2}
.nodeset v(xdut.xls_d3.x)={vdd * (1 - bit_d3)} v(xdut.xls_d3.y)={vdd * bit_d3}
.nodeset v(xdut.xls_d4.x)={vdd * (1 - bit_d4)} v(xdut.xls_d4.y)={vdd * bit_d4}
.nodeset v(xdut.xls_d5.x)={vdd * (1 - bit_d5)} v(xdut.xls_d5.y)={vdd * bit_d5}
.nodeset v(xdut.xls_dac_en.x)={vdd * (1 - bit_dac_en)} v(xdut.xls_dac_en.y)={vdd * bit_dac_en}
.nodeset v(xdut.xls_top_a.x)={vdd * (1 - bit_top_a)} v(xdut.xls_top_a.y)={vdd * bit_top_a}
.nodeset v(xdut.xls_top_b.x)={vdd * (1 - bit_top_b)} v(xdut.xls_top_b.y)={vdd * bit_top_b}
.nodeset v(xdut.xls_bot_a.x)={vdd * (1 - bit_bot_a)} v(xdut.xls_bot_a.y)={vdd * bit_bot_a}
.nodeset v(xdut.xls_bot_b.x)={vdd * (1 - bit_bot_b)} v(xdut.xls_bot_b.y)={vdd * bit_bot_b}
.nodeset v(xdut.xls_dummy.x)={vdd * (1 - bit_dummy)} v(xdut.xls_dummy.y)={vdd * bit_dummy}
.nodeset v(xdut.xls_dis.x)={vdd * (1 - bit_dis)} v(xdut.xls_dis.y)={vdd * bit_dis}
