* thabu_output
.subckt thabu_output vdd vss vbp first stage
XM6 stage first vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1.25 nf=10 ad=29 as=34.8 pd=200 ps=220  $ low VT keeps first near the mirror's VGS, L 1.25 for output resistance
XM7 stage vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=60  $ sixty units, 60 uA
.ends thabu_output
