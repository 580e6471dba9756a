* THABU settle: steps 0.1 to 0.6 V and back, in fast mode and then in boost
.include cells/thabu.spice
.param iref=1u

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vboost boost 0 0
Iref iref 0 {iref}
Vdrive drive 0 pwl(0 0.1 500n 0.1 501n 0.6 1500n 0.6 1501n 0.1)
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

.control
save v(drive) v(out) v(iref) v(vdd)
set wr_singlescale
set wr_vecnames

* FAST
tran 0.2n 2.5u 0 0.5n
wrdata settle.dat v(drive) v(out) v(iref)

* BOOST
* The boost pin takes the rail's level from the first run, since .control cannot read the vdd parameter.
let rail = v(vdd)[0]
alter Vboost dc=$&rail
tran 0.2n 2.5u 0 0.5n
wrdata settle_boost.dat v(drive) v(out) v(iref)
.endc
.end
