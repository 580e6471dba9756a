* thabu_miller, cut down by hand from its Magic extraction; C values chosen for sums by hand
.subckt thabu_miller first stage rmid tap vss
X0 net_1_695_27_48 first vss sky130_fd_pr__res_high_po_0p35 l=18
X5 tap stage sky130_fd_pr__cap_mim_m3_1 l=23.85 w=23.85
Cw0 first rmid 2.5e-16
Cw1 stage tap 5e-14
Cw2 first vss 7.5e-16
Cw3 net_1_695_27_48 vss 1e-15
.ends thabu_miller
