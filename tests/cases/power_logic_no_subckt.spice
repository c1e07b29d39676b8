* flip-flops, but no trova_sar
.subckt trova_sar_spare CLK D VSS VSW Q
X1 CLK D VSS VSS VSW VSW Q sky130_fd_sc_hd__dfxtp_1
.ends
