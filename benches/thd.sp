* THABU thd: 0.4 Vpp at 10 kHz around 0.35 V, fast mode, unity gain
.include cells/thabu.spice
.param amplitude=0.2

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vboost boost 0 0
Iref iref 0 1u
Vdrive drive 0 sin(0.35 {amplitude} 10k)
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

* two whole periods after one of start-up, 8192 points for a coherent FFT
.control
save v(out)
tran 24.4140625n 299.9755859375u 100u 24.4140625n
linearize v(out)
set specwindow=none
fft v(out)
let spectrum = mag(v(out))
let fundamental = spectrum[2]
let harmonics = spectrum[4]^2 + spectrum[6]^2 + spectrum[8]^2 + spectrum[10]^2 + spectrum[12]^2 + spectrum[14]^2 + spectrum[16]^2 + spectrum[18]^2 + spectrum[20]^2
let thd = 10*log10(harmonics/fundamental^2)
echo "thd_dbc = $&thd"
.endc
.end
