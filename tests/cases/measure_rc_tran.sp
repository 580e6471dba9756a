* generates measure_rc_tran.dat: 10 kohm and 1 pF (tau 10 ns) driven by 0.1 to 0.6 V steps with 1 ns edges
V1 drive 0 PULSE(0.1 0.6 20n 1n 1n 99n 200n)
R1 drive out 10k
C1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 220n
wrdata measure_rc_tran.dat v(drive) v(out)
.endc
.end
