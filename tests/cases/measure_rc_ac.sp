* generates measure_rc_ac.dat: 10 kohm and 159.155 pF (pole at 100 kHz), 1 V AC on the source
V1 drive 0 DC 0 AC 1
R1 drive out 10k
C1 out 0 159.1549431p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
wrdata measure_rc_ac.dat v(out)
.endc
.end
