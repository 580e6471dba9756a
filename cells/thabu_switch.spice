* thabu_switch
.subckt thabu_switch vdd vss en fast boost vbp bank stack first mirror rmid tap stage out

* ENABLE CHAIN
* A Schmitt trigger squares up a slow en edge, so that each later stage acts one inverter after
* the last: the output switch opens first, then first and mirror are clamped, then vbp. A plain
* inverter in its place let the clamps overtake the switch for en edges of a microsecond or more.
XNE1A lower en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, en loads its driver with under 5 fF
XNE1B enb en lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked on XNE1A, the pair sets the rising threshold
XNE1F vdd enb lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hysteresis
XPE1A upper en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS width, thresholds near mid-rail
XPE1B enb en upper vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked on XPE1A, the pair sets the falling threshold
XPE1F vss enb upper vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hysteresis
XNE2 en_out enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the unit, drives the output switch's 10 um gate in under a nanosecond
XPE2 en_out enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS width for even edges
XNE3 clamp en_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, loads are two clamp gates and the last stage
XPE3 clamp en_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS width for even edges
XNE4 en_bias clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the unit, drives the vbp clamp's 10 um gate
XPE4 en_bias clamp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS width for even edges

* FAST INVERTER
XNF fastb fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, fast is a static pin
XPF fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS width, threshold near mid-rail

* BANK JOIN AND CLAMP
XNB bank fastb vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries only the bank's 0.9 uA
XPB bank fast vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, carries the bank's 0.9 uA in parallel with XNB
XPK bank fastb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, holds the idle bank at vdd so its units carry no current

* RZ SHORT AND TRACKING RZ
* first sits near 0.5 V, where a PMOS half would never conduct.
* XNR is also the part of Rz that follows the crossover. A native device's channel resistance
* follows its mobility and rises with temperature as 1/gm of the weak-inversion pair does,
* so the zero keeps its place against fu, where a poly Rz left it under the crossover in the cold.
XNR first fast rmid vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.0 kohm at tt, 1.9 at ss_cold, 2.5 at ff_hot_1v62; L 0.9 is the longest native bin

* BOOST SWITCHES
* Boost needs fast and boost both high, so the diode short is two PMOS in parallel and the
* Rz short three NMOS in series; low mode then ignores boost with no gate between the pins.
* The boost switch sits between two fast switches, which keep its gate charge off rmid and
* tap when boost toggles in low mode.
XPS1 stack boost vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ under 1 mV of drop at 1 uA, so fast mode keeps its currents
XPS2 stack fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as XPS1, shorts the stack in low mode
XNZ1 rmid fast zmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 0.44 kohm at ss_cold, where the threshold is highest; W 8 leaves XNR two thirds of the boost Rz there
XNZ2 zmid boost zgate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XNZ3 zgate fast tap vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* In low mode zmid and zgate float. When boost falls there, XNZ2's channel charge drove
* them to -0.4 V at ff_hot, XNZ1 and XNZ3 conducted and out moved by 2.4 mV; these gates
* hold them within 0.1 V.
XCZ1 vdd zmid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 34 fF, five times XNZ2's channel charge over its gate swing
XCZ2 vdd zgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT SWITCH
* opens ahead of every clamp, so that out holds its sample while the stage dies
XNO stage en_out out vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 0.33 kohm at 0.6 V out, ss_cold

* POWER-DOWN CLAMPS
XNFC first clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the driver off
XNMC mirror clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, discharges only the mirror gates
XPV vbp en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 0.3 kohm on about 1.5 pF of gates, cuts every source in a nanosecond
.ends thabu_switch
