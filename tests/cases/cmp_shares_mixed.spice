.subckt trova_comparator INP INN CLK OUTP OUTN VDD VSS
XM01 P1 INP TAIL_MAIN VSS sky130_fd_pr__nfet_01v8 L=1.5 W=2 nf=1
XM05 P1 INP TAIL_MAIN VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.ends
