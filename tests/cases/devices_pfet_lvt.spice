* stack, extracted
.subckt stack vdd vss pin gate
X0 pin mid vss sky130_fd_pr__res_high_po w=1 l=2.39
X1 mid gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=0.15 M=4
C0 mid vss 1.70157f $ **FLOATING
C1 pin gate 0.04678f
.ends
