* kit-gate netlist with four flip-flops in trova_sar
.subckt trova_sar CLK RST_N CMP DONE VSW VSS
X1 CLK n1 RST_N VSS VSS VSW VSW q1 sky130_fd_sc_hd__dfrtn_1
X2 CLK n2 RST_N VSS VSS VSW VSW q2
+ sky130_fd_sc_hd__dfrtp_1
X3 q1 q2 VSS VSS VSW VSW n1 sky130_fd_sc_hd__nand2_1
X4 CLK q1 VSS VSS VSW VSW gclk sky130_fd_sc_hd__dlclkp_1
X5 gclk n2 n3 n4 VSS VSS VSW VSW q3 sky130_fd_sc_hd__sdfxtp_1
X6 gclk q3 VSS VSS VSW VSW DONE sky130_fd_sc_hd__dfxtp_2
* X7 CLK n9 VSS VSS VSW VSW q9 sky130_fd_sc_hd__dfxtp_1
Cwire CLK VSS 18f
.ends

.subckt spare CLK D VSS VSW Q
X1 CLK D VSS VSS VSW VSW Q sky130_fd_sc_hd__dfxtp_1
.ends
