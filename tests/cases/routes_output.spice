* thabu_output, cut down by hand from its Magic extraction; C values chosen for sums by hand
.subckt thabu_output vdd vss vbp vbc first stage
X0 load vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X1 stage vbc load vdd sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
Cw0 first stage 2.5e-16
Cw1 stage vss 5e-15
Cw2 vbp vdd 2e-15
Cw3 load vbp 1e-15
Cw4 first vss 5e-16
.ends thabu_output
