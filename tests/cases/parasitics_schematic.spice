* a neighbour first, then blk
.subckt other a b
C9 a b 100f
.ends other

.subckt blk a b mid vss
XR1 a mid vss sky130_fd_pr__res_high_po w=0.35 l=36  $ low-mode segment
XR2 mid b vss sky130_fd_pr__res_high_po w=0.69 l=7
Cw_mid mid vss 5f
.ends blk
