* thabu_miller
.subckt thabu_miller first stage rmid tap vss
XRL first rmid vss sky130_fd_pr__res_high_po w=0.35 l=36  $ 36.8 kohm low-mode segment, shorted in fast mode and boost
XRB rmid tap vss sky130_fd_pr__res_high_po w=0.69 l=7  $ 3.8 kohm, fast Rz with XNR, shorted in boost
XCC tap stage sky130_fd_pr__cap_mim_m3_1 w=23.85 l=23.85  $ 1.15 pF in every speed, so that a smaller Rz gives the same zero
.ends thabu_miller
