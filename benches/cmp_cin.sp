TROVA comparator input capacitance in reset

* comparator held in reset, each input stepped from VDD to VDD/2 in turn
* while the other sits at VDD/2, as the N array's first step moves TOP_N
.param tstep_n=50n tstep_p=170n tedge=5n

vsupply supply 0 {vdd}
rvdd supply vdd 10

* CLK low through its driver
xclock 0 vdd 0 0 vdd vdd clk sky130_fd_sc_hd__and2_0
cwclk clk 0 5f

vinn innsrc 0 pwl(0 {vdd} {tstep_n} {vdd} {tstep_n + tedge} {vdd/2})
vinp inpsrc 0 pwl(0 {vdd/2} 120n {vdd/2} 125n {vdd} {tstep_p} {vdd} {tstep_p + tedge} {vdd/2})
rinn innsrc inn 100
rinp inpsrc inp 100

xcmp inp inn clk outp outn vdd 0 trova_comparator
xlatch outp outn q vdd 0 trova_srlatch
xload q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_1

* one array unit on the same step, for the budget in units
vunit unitsrc 0 pwl(0 {vdd} {tstep_n} {vdd} {tstep_n + tedge} {vdd/2})
runit unitsrc unit 100
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1

.control
save i(vinn) i(vinp) i(vunit) v(inn) v(inp) v(unit)
tran 0.05n 230n
meas tran inn_high find v(inn) at=45n
meas tran inn_low find v(inn) at=110n
meas tran inp_high find v(inp) at=165n
meas tran inp_low find v(inp) at=230n
meas tran unit_high find v(unit) at=45n
meas tran unit_low find v(unit) at=110n
meas tran charge_n integ i(vinn) from=45n to=110n
meas tran charge_p integ i(vinp) from=165n to=230n
meas tran charge_unit integ i(vunit) from=45n to=110n
let cin_inn = abs(charge_n) / (inn_high - inn_low) * 1e15
let cin_inp = abs(charge_p) / (inp_high - inp_low) * 1e15
let unit = abs(charge_unit) / (unit_high - unit_low) * 1e15
let inp_units = cin_inp / unit
let inn_units = cin_inn / unit
echo "cin_inp_ff = $&cin_inp"
echo "cin_inn_ff = $&cin_inn"
echo "unit_ff = $&unit"
echo "cin_inp_units = $&inp_units"
echo "cin_inn_units = $&inn_units"
.endc
.end
