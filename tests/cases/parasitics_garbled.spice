* blk, extracted by Magic, cut short by a full disk
.subckt blk a b mid vss
C0 a b 2.5e-15
C1 a vss 1.5f
C2 a vs
