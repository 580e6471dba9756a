* thabu_output
.subckt thabu_output vdd vss vbp vbc first stage
XM6 stage first vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.75 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9  $ low VT holds first near the mirror's VGS, L 0.75 keeps the Rz C1 pole past the boost crossover, W 160 keeps boost saturated at 0.1 V out

* LOAD
* The cascode keeps the load array's drains still, so stage no longer kicks vbp through them.
* Its low VT lets its gate share vbp's level and still leaves the load 0.3 V of VSD.
XM8 stage vbc load vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9  $ W/L of the sixty units in a quarter of their gate area
XM7 load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=60  $ sixty units, 60 uA
.ends thabu_output
