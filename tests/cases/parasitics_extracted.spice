* blk, extracted by Magic
.subckt blk a b mid vss
X0 a mid vss sky130_fd_pr__res_high_po_0p35 l=18
X1 mid b vss sky130_fd_pr__res_high_po_0p69 l=7
C0 a b 2.5e-15
C1 a vss 1.5f
C2 a n_inner 0.25fF
C3 mid vss 0.001p
C4 b
+ vss 4e-15
C5 mid b 1f $ beside the strip
C6 b b 1f
.ends blk
.end
