* two-device stand-in for the comparator's device list
.subckt trova_comparator INP INN CLK OUTP OUTN VDD VSS
X1 p1 INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5
X3 p2 INN tail_sub VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1
C1 p1 VSS 1f
.ends
.subckt other A B
X9 A A B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
