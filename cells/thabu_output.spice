* thabu_output
.subckt thabu_output vdd vss vbp first stage
XM6 stage first vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=20 ad=58 as=63.8 pd=400 ps=442.4  $ gm/ID near 23 at 60 uA, regular VT for output resistance
XM7 stage vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=60  $ sixty units, 60 uA
.ends thabu_output
