* thabu_bias
.subckt thabu_bias vdd vss vbp vbc bank stack
XMS stack vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ upper unit of the boost diode, shorted by the switches in fast and low mode
XMD vbp vbp stack vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit diode, 1 uA near IC 2, vdsat 0.1 V
XMB bank vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9  $ nine units joined in low mode divide every current by ten

* CASCODE GATES
* No current flows here: the cascode gates sit on vbp at DC, and the resistor keeps the
* kick that stage gives them through the cascode's gate-drain capacitance off vbp.
XRC vbp vbc vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm, 50 ns with the cascode gates
.ends thabu_bias
