v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide common-mode double-tail comparator} -800 -700 0 0 0.4 0.4 {}
T {OUTP rises when INP > INN. Both outputs are low while CLK is low} -800 -660 0 0 0.3 0.3 {}
T {CLKB} -840 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=MCKP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -820 -300 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -780 -270 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} -780 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -100 0 0 {name=MCKN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -130 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} -820 -100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -780 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -780 -100 0 0 {name=l8 lab=VSS}
T {Standard devices, so CLKB leaks nothing in power-down. It drives about 10 fF of tail and reset gates} -840 -30 0 0 0.25 0.25 {}

T {Main preamplifier} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M03 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=P1}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M04 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=Q1}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=VDD}
T {Precharge, minimum size to keep P1 and Q1 light. 20 ns of reset is ample} 100 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M01 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 lab=P1}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 -70 0 0 {name=l19 lab=TAIL_MAIN}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M02 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=Q1}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=TAIL_MAIN}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VSS}
T {Main pair, 4 um2 each (2.4 mV pair sigma). Its area went to the sub pair, which decides below 0.45 V} -20 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M31 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l25 lab=P1}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=Q2}
C {lab_pin.sym} 220 -70 0 0 {name=l27 lab=TAIL_MAIN}
C {lab_pin.sym} 220 -100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M41 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l29 lab=Q1}
C {lab_pin.sym} 380 -100 0 0 {name=l30 lab=P2}
C {lab_pin.sym} 420 -70 0 0 {name=l31 lab=TAIL_MAIN}
C {lab_pin.sym} 420 -100 0 0 {name=l32 lab=VSS}
T {Parallel devices, crossed on purpose: Q2 rises first when INP is higher, so it must discharge P1.} 100 -210 0 0 0.25 0.25 {}
T {Same-side wiring makes the two preamplifiers fight near mid-supply. 2 um2 each, which keeps their own offset near ground to about 3 mV at the input} 100 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M00 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l33 lab=TAIL_MAIN}
C {lab_pin.sym} 280 100 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 320 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l36 lab=VSS}
T {Main tail. Its current sets how fast P1 and Q1 fall, not the charge per decision} 380 90 0 0 0.25 0.25 {}

T {Sub preamplifier} 980 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M10 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l38 lab=CLKB}
C {lab_pin.sym} 1120 -270 0 0 {name=l39 lab=TAIL_SUB}
C {lab_pin.sym} 1120 -300 0 0 {name=l40 lab=VDD}
T {Sub tail, weak on purpose (0.84/1): a stronger tail lowers the sub-path gain in front of the parallel devices.} 1200 -340 0 0 0.25 0.25 {}
T {At mid-supply the latch tips before P2 and Q2 reach the parallel devices' threshold, so the LVT pair adds no offset there} 1200 -320 0 0 0.25 0.25 {}
T {Standard threshold, so the LVT pair cannot leak in power-down} 1200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=M11 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l41 lab=TAIL_SUB}
C {lab_pin.sym} 980 -100 0 0 {name=l42 lab=INP}
C {lab_pin.sym} 1020 -70 0 0 {name=l43 lab=P2}
C {lab_pin.sym} 1020 -100 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=M12 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l45 lab=TAIL_SUB}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 1220 -70 0 0 {name=l47 lab=Q2}
C {lab_pin.sym} 1220 -100 0 0 {name=l48 lab=VDD}
T {LVT sub pair, 8 um2 each (5.5 mV pair sigma), which sets the offset below 0.45 V where it decides alone.} 1300 -120 0 0 0.25 0.25 {}
T {Its area is bounded by the input capacitance that TOP_N can spare (row comparator_input_cap_inn)} 1300 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l49 lab=P2}
C {lab_pin.sym} 980 100 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 1020 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l53 lab=Q2}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=CLKB}
C {lab_pin.sym} 1220 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l56 lab=VSS}
T {Reset of P2 and Q2, minimum size} 1300 90 0 0 0.25 0.25 {}

T {Latch} 1780 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -450 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -480 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1880 -450 0 0 {name=l58 lab=CLKB}
C {lab_pin.sym} 1920 -420 0 0 {name=l59 lab=TAIL_LATCH}
C {lab_pin.sym} 1920 -450 0 0 {name=l60 lab=VDD}
T {Latch tail, wide so that it never limits regeneration at ss_cold} 2000 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l61 lab=TAIL_LATCH}
C {lab_pin.sym} 1780 -300 0 0 {name=l62 lab=OUTN}
C {lab_pin.sym} 1820 -270 0 0 {name=l63 lab=OUTP}
C {lab_pin.sym} 1820 -300 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l65 lab=TAIL_LATCH}
C {lab_pin.sym} 1980 -300 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} 2020 -270 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 2020 -300 0 0 {name=l68 lab=VDD}
T {Latch PMOS, 1 um2 each. At 1/0.3 their mismatch alone gave 3.1 mV at the input, and 2.8/0.7 missed 10 ns at ss_cold} 2100 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M25 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 1780 -100 0 0 {name=l70 lab=OUTN}
C {lab_pin.sym} 1820 -70 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M26 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l73 lab=OUTN}
C {lab_pin.sym} 1980 -100 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 2020 -70 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l76 lab=VSS}
T {Latch NMOS. They only switch once the PMOS have split the outputs, so 0.3 um2 is enough} 2100 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 1780 100 0 0 {name=l78 lab=P1}
C {lab_pin.sym} 1820 130 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} 1980 100 0 0 {name=l82 lab=Q1}
C {lab_pin.sym} 2020 130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l84 lab=VSS}
T {Latch inputs, 1 um2 each, for 0.7 mV of input-referred offset} 2100 90 0 0 0.25 0.25 {}

C {ipin.sym} -1200 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -1200 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -1200 -220 0 0 {name=p3 lab=CLK}
C {opin.sym} -1200 -180 0 0 {name=p4 lab=OUTP}
C {opin.sym} -1200 -140 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -1200 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1200 -60 0 0 {name=p7 lab=VSS}
