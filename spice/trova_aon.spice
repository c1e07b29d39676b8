* TROVA always-on cells: logic supply switch, clock gate, reset synchroniser and output clamps

.subckt trova_aon CLK EN VDD VSW VSS LCLK LRST_N LSAMPLE LTIE LCMPCLK LPDN[6] LPDN[5] LPDN[4] LPDN[3]
+ LPDN[2] LPDN[1] LPDN[0] LNDN[7] LNDN[6] LNDN[5] LNDN[4] LNDN[3] LNDN[2] LNDN[1] LNDN[0] LDATA[7]
+ LDATA[6] LDATA[5] LDATA[4] LDATA[3] LDATA[2] LDATA[1] LDATA[0] LDONE SAMPLE TIE CMPCLK PDN[6] PDN[5]
+ PDN[4] PDN[3] PDN[2] PDN[1] PDN[0] NDN[7] NDN[6] NDN[5] NDN[4] NDN[3] NDN[2] NDN[1] NDN[0] DATA[7]
+ DATA[6] DATA[5] DATA[4] DATA[3] DATA[2] DATA[1] DATA[0] DONE

* enable
Xenb EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* logic supply header
* HVT for leakage in power-down. The logic's falling clock edges pull VSW down hardest
* at ff_hot, where W=60 with 32 decaps let it drop 52 mV; W=200 with 64 holds it to 13 mV.
XMH VSW ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=200 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* VSW decoupling
* 64 decap_12 of 52 fF each (3.3 pF) carry the first nanosecond of every clock edge
Xdecap0 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap1 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap2 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap3 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap4 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap5 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap6 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap7 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap8 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap9 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap10 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap11 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap12 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap13 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap14 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap15 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap16 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap17 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap18 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap19 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap20 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap21 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap22 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap23 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap24 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap25 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap26 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap27 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap28 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap29 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap30 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap31 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap32 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap33 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap34 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap35 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap36 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap37 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap38 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap39 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap40 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap41 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap42 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap43 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap44 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap45 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap46 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap47 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap48 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap49 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap50 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap51 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap52 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap53 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap54 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap55 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap56 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap57 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap58 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap59 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap60 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap61 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap62 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12
Xdecap63 VSS VSS VSW VSW sky130_fd_sc_hd__decap_12

* logic clock, low while EN is low
* CLK on A, the upper device of the NAND stack, so a running clock moves no internal node
Xlclk CLK EN VSS VSS VDD VDD LCLK sky130_fd_sc_hd__and2_1

* reset synchroniser
Xone VSS VSS VDD VDD ONE ZERO sky130_fd_sc_hd__conb_1
Xsync1 LCLK ONE EN VSS VSS VDD VDD SYNC sky130_fd_sc_hd__dfrtp_1
Xsync2 LCLK SYNC EN VSS VSS VDD VDD LRST_N sky130_fd_sc_hd__dfrtp_1

* output clamps
* The logic's output goes to A, above LRST_N in the NAND stack, so a floating
* VSW-side level draws no current while LRST_N is low. SAMPLE and the DAC controls
* get at least the drive of the buffers the switch and driver cells were sized with
* (and2_2 as buf_2, and2_1 for buf_1). CMPCLK keeps the and2_0 that the comparator
* benches use, and DATA and DONE only see an output load.
Xsample LSAMPLE LRST_N VSS VSS VDD VDD SAMPLE sky130_fd_sc_hd__and2_2
Xtie LTIE LRST_N VSS VSS VDD VDD TIE sky130_fd_sc_hd__and2_1
Xcmpclk LCMPCLK LRST_N VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__and2_0
Xpdn6 LPDN[6] LRST_N VSS VSS VDD VDD PDN[6] sky130_fd_sc_hd__and2_1
Xpdn5 LPDN[5] LRST_N VSS VSS VDD VDD PDN[5] sky130_fd_sc_hd__and2_1
Xpdn4 LPDN[4] LRST_N VSS VSS VDD VDD PDN[4] sky130_fd_sc_hd__and2_1
Xpdn3 LPDN[3] LRST_N VSS VSS VDD VDD PDN[3] sky130_fd_sc_hd__and2_1
Xpdn2 LPDN[2] LRST_N VSS VSS VDD VDD PDN[2] sky130_fd_sc_hd__and2_1
Xpdn1 LPDN[1] LRST_N VSS VSS VDD VDD PDN[1] sky130_fd_sc_hd__and2_1
Xpdn0 LPDN[0] LRST_N VSS VSS VDD VDD PDN[0] sky130_fd_sc_hd__and2_1
Xndn7 LNDN[7] LRST_N VSS VSS VDD VDD NDN[7] sky130_fd_sc_hd__and2_1
Xndn6 LNDN[6] LRST_N VSS VSS VDD VDD NDN[6] sky130_fd_sc_hd__and2_1
Xndn5 LNDN[5] LRST_N VSS VSS VDD VDD NDN[5] sky130_fd_sc_hd__and2_1
Xndn4 LNDN[4] LRST_N VSS VSS VDD VDD NDN[4] sky130_fd_sc_hd__and2_1
Xndn3 LNDN[3] LRST_N VSS VSS VDD VDD NDN[3] sky130_fd_sc_hd__and2_1
Xndn2 LNDN[2] LRST_N VSS VSS VDD VDD NDN[2] sky130_fd_sc_hd__and2_1
Xndn1 LNDN[1] LRST_N VSS VSS VDD VDD NDN[1] sky130_fd_sc_hd__and2_1
Xndn0 LNDN[0] LRST_N VSS VSS VDD VDD NDN[0] sky130_fd_sc_hd__and2_1
Xdata7 LDATA[7] LRST_N VSS VSS VDD VDD DATA[7] sky130_fd_sc_hd__and2_0
Xdata6 LDATA[6] LRST_N VSS VSS VDD VDD DATA[6] sky130_fd_sc_hd__and2_0
Xdata5 LDATA[5] LRST_N VSS VSS VDD VDD DATA[5] sky130_fd_sc_hd__and2_0
Xdata4 LDATA[4] LRST_N VSS VSS VDD VDD DATA[4] sky130_fd_sc_hd__and2_0
Xdata3 LDATA[3] LRST_N VSS VSS VDD VDD DATA[3] sky130_fd_sc_hd__and2_0
Xdata2 LDATA[2] LRST_N VSS VSS VDD VDD DATA[2] sky130_fd_sc_hd__and2_0
Xdata1 LDATA[1] LRST_N VSS VSS VDD VDD DATA[1] sky130_fd_sc_hd__and2_0
Xdata0 LDATA[0] LRST_N VSS VSS VDD VDD DATA[0] sky130_fd_sc_hd__and2_0
Xdone LDONE LRST_N VSS VSS VDD VDD DONE sky130_fd_sc_hd__and2_0

.ends
