* THABU noise: input-referred noise of the follower, fast mode
.include cells/thabu.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vboost boost 0 0
Iref iref 0 1u
Vdrive drive 0 dc 0.35 ac 1
* the source resistor is kept silent: its own 13 nV/rtHz is not the buffer's
Rsource drive inp 10k noisy=0
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

.control
option sparse
noise v(out) Vdrive dec 10 100 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
* ten points a decade from 100 Hz put 100 kHz at index 30
let f_at = frequency[30]
if abs(f_at - 100k) < 1
  let vn_nv = 1e9*inoise_spectrum[30]
  echo "vn_100k_nv = $&vn_nv"
else
  echo "no point at 100 kHz"
end
.endc
.end
