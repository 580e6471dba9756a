* thabu_bias
.subckt thabu_bias vdd vbp bank
XMD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit diode, 1 uA near IC 2, vdsat 0.1 V
XMB bank vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9  $ nine units joined in low mode divide every current by ten
.ends thabu_bias
