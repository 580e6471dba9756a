* thabu_miller
.subckt thabu_miller first stage rmid vss
XRL first rmid vss sky130_fd_pr__res_high_po w=0.35 l=36  $ 36.8 kohm low-mode segment, shorted in fast mode
XRF rmid plate vss sky130_fd_pr__res_high_po w=1 l=20  $ 6.9 kohm, above 1/gm6 + 1/(3 gm1) to lift the ff_hot margin
XCC plate stage sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1.0 pF in both modes
.ends thabu_miller
