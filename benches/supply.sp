* THABU supply: VDD current in fast then low mode, reference included
.include cells/thabu.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
Vboost boost 0 0
Iref iref 0 1u
Vdrive drive 0 0.35
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

.control
save i(vdd)
tran 5n 10u
meas tran fast_current avg i(vdd) from=1.5u to=3u
meas tran low_current avg i(vdd) from=7u to=10u
let fast_ua = -1e6*fast_current
let low_ua = -1e6*low_current
echo "idd_fast_ua = $&fast_ua"
echo "idd_low_ua = $&low_ua"
.endc
.end
