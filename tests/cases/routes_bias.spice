* thabu_bias, cut down by hand from its Magic extraction; C values chosen for sums by hand
.subckt thabu_bias vdd vss vbp vbc bank stack
X1 vdd vbp bank vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X19 net_4_77_10_225 vbc vss sky130_fd_pr__res_high_po_0p35 l=12.5
Cw0 vbp vdd 3e-15
Cw1 vbp vbc 5e-16
Cw2 net_4_77_10_225 vss 1e-15
.ends thabu_bias
