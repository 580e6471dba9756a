* thabu_bias
.subckt thabu_bias vdd vss vbp vbc bank stack
XMS stack vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ upper unit of the boost diode, shorted by the switches in fast and low mode
XMD vbp vbp stack vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit diode, 1 uA near IC 2, vdsat 0.1 V
XMB bank vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9  $ nine units joined in low mode divide every current by ten

* CASCODE BIAS
* The reference current itself drops 0.25 V across this resistor, so the cascode gates sit
* below vbp by the same amount in every speed and follow vdd with it.
XRC vbp vbc vss sky130_fd_pr__res_high_po w=0.35 l=250  $ 250 kohm, load VSD near 0.2 V past the cascode's body effect
.ends thabu_bias
