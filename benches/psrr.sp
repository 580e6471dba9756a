* THABU psrr: closed-loop rejection from VDD, fast mode, 0.35 V in
.include cells/thabu.spice

* en and fast are driven high from the same rail, boost held low
Vdd vdd 0 dc {vdd} ac 1
Iref iref 0 1u
Vdrive drive 0 0.35
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref vdd vdd 0 thabu

.control
ac dec 20 1k 10meg
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(out)
.endc
.end
