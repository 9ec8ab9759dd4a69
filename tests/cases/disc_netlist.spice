* Comparator netlist of the form Magic extracts, for the model bench's parser
.subckt arosh_disc VDD VSS PD IB INP INN SHIFT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT
X0 tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X1 x1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1.225 pd=9.03 as=1.225 ps=9.03 w=8.75 l=1.1
X2 x2 INN tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1.225 pd=9.03 as=1.225 ps=9.03 w=8.75 l=1.1
X3 x1 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.6
X4 x1 x2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.084 pd=0.88 as=0.084 ps=0.88 w=0.6 l=0.6
X5 VDD vbc x2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 dm SHIFT x2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 y x2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C0 x1 VSS 12.3f
.ends
