* THABU output stage: second-stage gain in fast mode at 0.35 V out, DC servo on first
.include cells/thabu_bias.spice
.include cells/thabu_miller.spice

Vdd vdd 0 {vdd}
Iref vbp 0 1u
Xbias vdd 0 vbp vbc vdd vdd thabu_bias
Xdut vdd 0 vbp vbc first stage thabu_output

* LOAD
* Miller network with the fast-mode Rz switch closed, then the output switch into the sampling capacitor
Xmiller first stage rmid tap 0 thabu_miller
XNR first vdd rmid 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO stage vdd out 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* SERVO
* holds stage at 0.35 V at DC only, so first is driven open loop for AC
Vtarget target 0 0.35
Eservo error 0 stage target 1000
Rservo error hold 1e9
Chold hold 0 1
Vdrive first hold dc 0.5 ac 1

* short: stage grounded for AC in the second run, to read the driver's gm
Vsense stage short 0
Cshort short 0 1e-18

.control
op
let first_level = v(first)
let stage_level = v(stage)
echo "first_v = $&first_level"
echo "stage_v = $&stage_level"

ac dec 1 1 10
let gain = db(v(stage)/v(first))
let gain_at = -1000
meas ac gain_at find gain at=1
if gain_at > -999
  echo "gain_db = $&gain_at"
else
  echo "gain measure failed"
end

alter Cshort 1
ac dec 1 1 10
let gm = mag(i(vsense)/v(first))
let gm_at = -1
meas ac gm_at find gm at=1
if gm_at > 0
  let gm_ms = 1e3*gm_at
  echo "gm6_ms = $&gm_ms"
else
  echo "gm6 measure failed"
end
.endc
.end
