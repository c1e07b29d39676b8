* DATA and DONE loads of the converter benches: a kit inverter and 10 fF each

.subckt output_loads DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DONE VDD VSS
xload7 DATA7 VSS VSS VDD VDD out7 sky130_fd_sc_hd__inv_1
xload6 DATA6 VSS VSS VDD VDD out6 sky130_fd_sc_hd__inv_1
xload5 DATA5 VSS VSS VDD VDD out5 sky130_fd_sc_hd__inv_1
xload4 DATA4 VSS VSS VDD VDD out4 sky130_fd_sc_hd__inv_1
xload3 DATA3 VSS VSS VDD VDD out3 sky130_fd_sc_hd__inv_1
xload2 DATA2 VSS VSS VDD VDD out2 sky130_fd_sc_hd__inv_1
xload1 DATA1 VSS VSS VDD VDD out1 sky130_fd_sc_hd__inv_1
xload0 DATA0 VSS VSS VDD VDD out0 sky130_fd_sc_hd__inv_1
xloaddone DONE VSS VSS VDD VDD outdone sky130_fd_sc_hd__inv_1
cload7 DATA7 VSS 10f
cload6 DATA6 VSS 10f
cload5 DATA5 VSS 10f
cload4 DATA4 VSS 10f
cload3 DATA3 VSS 10f
cload2 DATA2 VSS 10f
cload1 DATA1 VSS 10f
cload0 DATA0 VSS 10f
cloaddone DONE VSS 10f
.ends
