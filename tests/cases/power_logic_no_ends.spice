* trova_sar cut off before its .ends
.subckt trova_sar CLK RST_N CMP DONE VSW VSS
X1 CLK n1 RST_N VSS VSS VSW VSW q1 sky130_fd_sc_hd__dfrtn_1
X2 CLK n2 RST_N VSS VSS VSW VSW q2 sky130_fd_sc_hd__dfrtp_1
