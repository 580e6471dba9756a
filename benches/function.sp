* THABU function: power-down, enable, every change between fast, low and boost with steps, power-down from boost at both ends of the range, wake into low mode
.include cells/thabu.spice

* TIMELINE
* 0.5 us en rises into fast, steps at 3 and 4 us; boost from 5 us, steps at 6.5 and 7.5 us;
* fast from 8.5 us, step at 10 us; low from 11 us at 0.6 V, steps at 13 and 18 us, with boost
* rising at 17 us to be ignored; boost from 22 us at 0.6 V, steps at 24 and 25 us; low from
* 26 us at 0.6 V, step at 28 us, boost falls at 32 us; fast from 33 us at 0.1 V, steps at 35
* and 36 us; boost from 37 us; power-down from 38.5 us at 0.1 V, the source moves to 0.6 V at
* 42 us, en rises again at 43 us into boost and the buffer powers down from 0.6 V at 46 us;
* fast falls at 49 us and en rises at 50 us into low mode, with boost still high.
* Low-mode windows are 4 us, the low to boost change gets 2 us for vbp to recover, and the
* first wake 2.5 us, since out takes up to 1.5 us to settle from 0 V. The wake into low mode
* gets 4 us.
* en falls over 2 us, so that the order of the power-down chain shows on a slow edge.
.param edge=1n
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd} 38.5u {vdd} 40.5u 0 43u 0 {43u+edge} {vdd} 46u {vdd} 48u 0
+ 50u 0 {50u+edge} {vdd})
Vfast fast 0 pwl(0 {vdd} 11u {vdd} {11u+edge} 0 22u 0 {22u+edge} {vdd} 26u {vdd} {26u+edge} 0
+ 33u 0 {33u+edge} {vdd} 49u {vdd} {49u+edge} 0)
Vboost boost 0 pwl(0 0 5u 0 {5u+edge} {vdd} 8.5u {vdd} {8.5u+edge} 0 17u 0 {17u+edge} {vdd}
+ 32u {vdd} {32u+edge} 0 37u 0 {37u+edge} {vdd})
Iref iref 0 1u
Vdrive drive 0 pwl(0 0.1 3u 0.1 {3u+edge} 0.6 4u 0.6 {4u+edge} 0.1
+ 6.5u 0.1 {6.5u+edge} 0.6 7.5u 0.6 {7.5u+edge} 0.1 10u 0.1 {10u+edge} 0.6
+ 13u 0.6 {13u+edge} 0.1 18u 0.1 {18u+edge} 0.6 24u 0.6 {24u+edge} 0.1 25u 0.1 {25u+edge} 0.6
+ 28u 0.6 {28u+edge} 0.1 35u 0.1 {35u+edge} 0.6 36u 0.6 {36u+edge} 0.1 42u 0.1 {42u+edge} 0.6)
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

.control
save v(drive) v(out) v(fast) v(en) v(boost) v(iref) i(vdd)
tran 0.2n 54u 0 1n
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata function.dat v(drive) v(out) v(fast) v(en) v(boost) v(iref) supply
.endc
.end
