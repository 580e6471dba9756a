* thabu, typed by hand in the form of a flat Magic extraction: the leaf cases' cards on the top's nets,
* one card a pair, plus the routes: 3 fF first-vss, 0.5 fF first-stage, 1 fF first-out, 0.5 fF first-mirror,
* 20 fF iref-vdd, 1.5 fF iref-stage, 0.75 fF iref-out, 10 fF iref-vss, 25 fF out-vss, 2 fF stage-vss,
* 1 fF en-vss, and 0.25 fF less iref-vbc, which the top's metal shields; bank and stack appear on
* device cards only
.subckt thabu vdd vss inp inn out iref en fast boost
X0 xbias_net_4_77_10_225 vbc vss sky130_fd_pr__res_high_po_0p35 l=12.5
X1 xinput_tail iref vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X2 vdd iref bank vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X3 stack iref vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X4 stage xswitch_en_out out vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
C0 vdd iref 3e-14
C1 iref vbc 2.5e-16
C2 iref xinput_tail 2e-15
C3 xoutput_load iref 1e-15
C4 first inp 4e-15
C5 first xinput_tail 1.5e-15
C6 first stage 7.5e-16
C7 first vss 4.75e-15
C8 first rmid 2.5e-16
C9 out first 1.25e-15
C10 first mirror 5e-16
C11 mirror vss 6e-15
C12 stage vss 7e-15
C13 stage tap 5e-14
C14 out stage 2e-15
C15 out vss 2.8e-14
C16 xbias_net_4_77_10_225 vss 1e-15
C17 xmiller_net_1_695_27_48 vss 1e-15
C18 xswitch_zmid tap 5e-16
C19 xswitch_zgate xswitch_zmid 5e-16
C20 stage iref 1.5e-15
C21 iref out 7.5e-16
C22 iref vss 1e-14
C23 en vss 1e-15
.ends thabu
