* THABU input stage: gm1 in fast mode at 0.35 V in, loaded by the driver, DC servo
.include cells/thabu_bias.spice
.include cells/thabu_output.spice

Vdd vdd 0 {vdd}
Iref vbp 0 1u
Xbias vdd 0 vbp vbc vdd vdd thabu_bias
Vinp inp 0 dc 0.35 ac 1
Xdut vdd 0 vbp inp inn first mirror thabu_input
Xload vdd 0 vbp vbc first stage thabu_output
XCload stage 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* servo: stage drives inn at DC only, so first rests where the driver balances
Rservo stage inn 1e9
Cservo inn 0 1

* short: first held at its DC level, grounded for AC
Vshort first short 0
Cshort short 0 1

.control
ac dec 1 1 10
let gm1 = mag(i(vshort)/(v(inp) - v(inn)))
let gm1_at = -1
meas ac gm1_at find gm1 at=1
if gm1_at > 0
  let gm1_value = 1e6*gm1_at
  echo "gm1_us = $&gm1_value"
else
  echo "gm1 measure failed"
end
.endc
.end
