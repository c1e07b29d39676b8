* trova_sar with gates only
.subckt trova_sar CLK RST_N CMP DONE VSW VSS
X1 CLK CMP VSS VSS VSW VSW DONE sky130_fd_sc_hd__nand2_1
X2 CLK VSS VSS VSW VSW n1 sky130_fd_sc_hd__dlclkp_1
.ends
