* thabu_switch, cut down by hand from its Magic extraction; C values chosen for sums by hand
.subckt thabu_switch vdd vss en fast boost vbp bank stack first mirror rmid tap stage out
X6 zgate boost zmid vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X16 stage en_out out vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
Cw0 first vss 5e-16
Cw1 out stage 2e-15
Cw2 out vss 3e-15
Cw3 vbp vdd 1e-15
Cw4 zmid tap 5e-16
Cw5 out first 2.5e-16
Cw6 zgate zmid 5e-16
.ends thabu_switch
