* thabu_input, cut down by hand from its Magic extraction; C values chosen for sums by hand
.subckt thabu_input vdd vss vbp inp inn first mirror
X1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X5 first mirror vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=2
Cw0 first inp 4e-15
Cw1 first tail 1.5e-15
Cw2 tail vbp 2e-15
Cw3 vbp vdd 4e-15
Cw4 mirror vss 6e-15
.ends thabu_input
