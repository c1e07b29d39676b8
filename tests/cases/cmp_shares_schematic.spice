* comparator cut down to the devices that the share search names
.subckt other A B
XM01 A B A B sky130_fd_pr__nfet_01v8 L=1 W=9 nf=1
.ends
.subckt trova_comparator INP INN CLK OUTP OUTN VDD VSS
XM01 P1 INP TAIL_MAIN VSS sky130_fd_pr__nfet_01v8 L=1.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XM02 Q1 INN TAIL_MAIN VSS sky130_fd_pr__nfet_01v8 L=1.5 W=4 nf=1 mult=1 m=1
XM11 P2 INP TAIL_SUB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 mult=1 m=1
XM12 Q2 INN TAIL_SUB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 mult=1 m=1
XM31 P1 Q2 TAIL_MAIN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XM41 Q1 P2 TAIL_MAIN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XM21 OUTP P1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
XM22 OUTN Q1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
.ends
