* THABU function: power-down, enable, fast steps, low mode, fast again, power-down at both ends of the range
.include cells/thabu.spice

* TIMELINE
* en rises at 1 us, fast steps at 3 and 4 us, low mode from 5 us with steps at 7, 11
* and 15 us, fast again from 19 us with steps at 21, 22 and 23 us, power-down from 24 us
* at 0.1 V, the source moves to 0.6 V at 27 us, en rises again at 28 us and the
* buffer powers down from 0.6 V at 31 us
* en falls over 2 us, so that the power-down order is shown for a slow edge
.param edge=1n
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1u 0 {1u+edge} {vdd} 24u {vdd} 26u 0 28u 0 {28u+edge} {vdd} 31u {vdd} 33u 0)
Vfast fast 0 pwl(0 {vdd} 5u {vdd} {5u+edge} 0 19u 0 {19u+edge} {vdd})
Vboost boost 0 0
Iref iref 0 1u
Vdrive drive 0 pwl(0 0.1 3u 0.1 {3u+edge} 0.6 4u 0.6 {4u+edge} 0.1
+ 7u 0.1 {7u+edge} 0.6 11u 0.6 {11u+edge} 0.1 15u 0.1 {15u+edge} 0.6
+ 21u 0.6 {21u+edge} 0.1 22u 0.1 {22u+edge} 0.6 23u 0.6 {23u+edge} 0.1
+ 27u 0.1 {27u+edge} 0.6)
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

.control
save v(drive) v(out) v(fast) v(en) v(iref) i(vdd)
tran 0.2n 36u 0 1n
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata function.dat v(drive) v(out) v(fast) v(en) v(iref) supply
.endc
.end
