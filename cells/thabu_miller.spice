* thabu_miller
.subckt thabu_miller first stage rmid tap vss
XRL first rmid vss sky130_fd_pr__res_high_po w=0.35 l=36  $ 36.8 kohm low-mode segment, shorted in fast mode and boost
XRB rmid tap vss sky130_fd_pr__res_high_po w=0.69 l=6  $ 3.35 kohm, shorted in boost
XRF tap plate vss sky130_fd_pr__res_high_po w=0.69 l=5  $ 2.88 kohm, boost Rz with the switches, 3.9 kohm for the boost crossover
XCC plate stage sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1.0 pF in every speed
.ends thabu_miller
