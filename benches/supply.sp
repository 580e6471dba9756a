* THABU supply: VDD current in boost, fast then low mode, reference included
.include cells/thabu.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
Vboost boost 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
Iref iref 0 1u
Vdrive drive 0 0.35
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

.control
save i(vdd)
tran 5n 13u
meas tran boost_current avg i(vdd) from=1.5u to=3u
meas tran fast_current avg i(vdd) from=4.5u to=6u
meas tran low_current avg i(vdd) from=10u to=13u
let boost_ua = -1e6*boost_current
let fast_ua = -1e6*fast_current
let low_ua = -1e6*low_current

* the reference's 1 uA runs in every speed and is left out of the ratio
let ratio = (boost_ua - 1)/(fast_ua - 1)
echo "idd_boost_ua = $&boost_ua"
echo "idd_fast_ua = $&fast_ua"
echo "idd_low_ua = $&low_ua"
echo "boost_ratio = $&ratio"
.endc
.end
