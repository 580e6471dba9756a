* THABU offset: follower at 0.35 V, fast mode
.include cells/thabu.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vboost boost 0 0
Iref iref 0 1u
Vdrive drive 0 0.35
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

.control
op
let offset = 1000*(v(out) - v(inp))
echo "vos_mv = $&offset"
.endc
.end
