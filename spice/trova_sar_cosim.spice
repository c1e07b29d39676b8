* trova_sar in Icarus through d_cosim, with kit buffers on its outputs

.subckt trova_sar_cosim CLK RST_N CMP SAMPLE TIE CMP_CLK
+ P_DN[6] P_DN[5] P_DN[4] P_DN[3] P_DN[2] P_DN[1] P_DN[0]
+ N_DN[7] N_DN[6] N_DN[5] N_DN[4] N_DN[3] N_DN[2] N_DN[1] N_DN[0]
+ DATA[7] DATA[6] DATA[5] DATA[4] DATA[3] DATA[2] DATA[1] DATA[0] DONE VSW VSS

* input load of the gate netlist, Liberty pin capacitance plus its wire estimate
cclk CLK VSS 51f
crst RST_N VSS 109f
ccmp CMP VSS 23f

* inputs
* Both thresholds sit at VDD/2. A band between them would hand Icarus an x on
* every clock edge, and 0->x->1 counts as two rising edges there.
aclk [CLK] [dclk] sar_clk_in
arst [RST_N] [drst_n] sar_rst_in
acmp [CMP] [dcmp] sar_cmp_in
.model sar_clk_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sar_rst_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sar_cmp_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
* The delays here are kept to tens of ps so that the kit buffers below set the
* edges and the timing is close to that of the gate netlist.
asar [dclk drst_n dcmp]
+ [dsample dtie dcmp_clk dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddone] sar_logic
.model sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/trova_sar_cosim.vvp"]
+ delay=20p)

* outputs
aout [dsample dtie dcmp_clk dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddone]
+ [asample atie acmp_clk ap6 ap5 ap4 ap3 ap2 ap1 ap0 an7 an6 an5 an4 an3 an2 an1 an0
+ ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0 adone] sar_out
.model sar_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=50p t_fall=50p)

* output buffers on the logic supply
xbsample asample VSS VSS VSW VSW SAMPLE sky130_fd_sc_hd__buf_2
xbtie atie VSS VSS VSW VSW TIE sky130_fd_sc_hd__buf_2
xbcmpclk acmp_clk VSS VSS VSW VSW CMP_CLK sky130_fd_sc_hd__buf_2
xbp6 ap6 VSS VSS VSW VSW P_DN[6] sky130_fd_sc_hd__buf_2
xbp5 ap5 VSS VSS VSW VSW P_DN[5] sky130_fd_sc_hd__buf_2
xbp4 ap4 VSS VSS VSW VSW P_DN[4] sky130_fd_sc_hd__buf_2
xbp3 ap3 VSS VSS VSW VSW P_DN[3] sky130_fd_sc_hd__buf_2
xbp2 ap2 VSS VSS VSW VSW P_DN[2] sky130_fd_sc_hd__buf_2
xbp1 ap1 VSS VSS VSW VSW P_DN[1] sky130_fd_sc_hd__buf_2
xbp0 ap0 VSS VSS VSW VSW P_DN[0] sky130_fd_sc_hd__buf_2
xbn7 an7 VSS VSS VSW VSW N_DN[7] sky130_fd_sc_hd__buf_2
xbn6 an6 VSS VSS VSW VSW N_DN[6] sky130_fd_sc_hd__buf_2
xbn5 an5 VSS VSS VSW VSW N_DN[5] sky130_fd_sc_hd__buf_2
xbn4 an4 VSS VSS VSW VSW N_DN[4] sky130_fd_sc_hd__buf_2
xbn3 an3 VSS VSS VSW VSW N_DN[3] sky130_fd_sc_hd__buf_2
xbn2 an2 VSS VSS VSW VSW N_DN[2] sky130_fd_sc_hd__buf_2
xbn1 an1 VSS VSS VSW VSW N_DN[1] sky130_fd_sc_hd__buf_2
xbn0 an0 VSS VSS VSW VSW N_DN[0] sky130_fd_sc_hd__buf_2
xbd7 ad7 VSS VSS VSW VSW DATA[7] sky130_fd_sc_hd__buf_2
xbd6 ad6 VSS VSS VSW VSW DATA[6] sky130_fd_sc_hd__buf_2
xbd5 ad5 VSS VSS VSW VSW DATA[5] sky130_fd_sc_hd__buf_2
xbd4 ad4 VSS VSS VSW VSW DATA[4] sky130_fd_sc_hd__buf_2
xbd3 ad3 VSS VSS VSW VSW DATA[3] sky130_fd_sc_hd__buf_2
xbd2 ad2 VSS VSS VSW VSW DATA[2] sky130_fd_sc_hd__buf_2
xbd1 ad1 VSS VSS VSW VSW DATA[1] sky130_fd_sc_hd__buf_2
xbd0 ad0 VSS VSS VSW VSW DATA[0] sky130_fd_sc_hd__buf_2
xbdone adone VSS VSS VSW VSW DONE sky130_fd_sc_hd__buf_2
.ends
