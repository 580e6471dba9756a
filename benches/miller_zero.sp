* THABU Miller network: zero frequency and Cc in fast mode, with the native Rz device
Vdd vdd 0 {vdd}
Xdut first stage rmid tap 0 thabu_miller
XNR first vdd rmid 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage at mid-rail is the second stage's low-impedance output, an AC ground here
Vstage stage 0 {vdd/2}
Vdrive first 0 dc 0.5 ac 1

.control
ac dec 50 1k 1g
let admittance = -i(vdrive)/v(first)
let lead = 180/pi*ph(admittance)
let coupling = mag(i(vstage)/v(tap))

* The network's impedance Rz + 1/(s Cc) has its zero where the current's lead falls to 45 degrees.
let zero_at = -1
meas ac zero_at when lead=45 fall=1
if zero_at > 0
  let zero_mhz = 1e-6*zero_at
  echo "fz_mhz = $&zero_mhz"
else
  echo "zero measure failed"
end

let coupling_at = -1
meas ac coupling_at find coupling at=1e3
if coupling_at > 0
  let cc_pf = 1e12*coupling_at/(2*pi*1e3)
  echo "cc_pf = $&cc_pf"
else
  echo "Cc measure failed"
end

if zero_at > 0
  if coupling_at > 0
    let rz_kohm = 1e-3/(2*pi*zero_at*cc_pf*1e-12)
    echo "rz_kohm = $&rz_kohm"
  end
end
.endc
.end
