* comparator as extraction writes it: halves, lower-case inner nets, dummies on the rails
.subckt trova_comparator INP INN CLK OUTP OUTN VDD VSS
X6 q1 INN tail_main VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1.5
X11 p1 INP tail_main VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1.5
X13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=4.7386 ps=39.64 w=2 l=1.5
X22 tail_main INN q1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1.5
X26 tail_main INP p1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1.5
X12 tail_sub INP p2 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=1
X30 p2 INP tail_sub VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=1
C0 INP VSS 1.2f
.ends trova_comparator
