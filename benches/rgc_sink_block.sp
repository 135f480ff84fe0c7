* Sink alone: loop gain of the regulated cascode at code 1

* ----------------------------------------------------------------------------
* Supply, bias and input
* ----------------------------------------------------------------------------

vddh vddh 0 {vdd}

* VBP from the reference diode of 16 DAC units, as in dac6
iref vbp 0 29.8u
xref vbp vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 1: one DAC unit into IIN
xunit iin vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vddh 0 iin snk vbp rgc_sink

* ----------------------------------------------------------------------------
* Electrode path: a diagonal of the bridge and 1 kOhm
* ----------------------------------------------------------------------------

xtop elb 0    vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=260 l=0.5 ad=75.4 as=75.4 pd=520.58 ps=520.58
rload elb ela 1k
xbot ela vddh snk  0    sky130_fd_pr__nfet_g5v0d10v5 w=130 l=0.5 ad=37.7 as=37.7 pd=260.58 ps=260.58

* ----------------------------------------------------------------------------
* Probe across the metal piece between x and the pair input
* ----------------------------------------------------------------------------

vinject xdut.xsense xdut.x dc 0 ac 1

.control
op
ac dec 40 1k 1g
let loop_gain = -v(xdut.x) / v(xdut.xsense)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
wrdata loop_code1.dat loop_real loop_imag
.endc
