* thabu_output
.subckt thabu_output vdd vss vbp vbc first stage
XM6 stage first vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.75 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9  $ low VT keeps first near the mirror's VGS, 90 um2 of gate keeps the Rz C1 pole above the boost crossover

* LOAD
* The cascode keeps the load array's drains still, so stage no longer kicks vbp through them.
XM8 stage vbc load vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9  $ W/L of the sixty units in a quarter of their gate area
XM7 load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=60  $ sixty units, 60 uA
.ends thabu_output
