v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Holds the comparator's decision through its reset. Q is high after S (OUTP) wins} -200 -700 0 0 0.4 0.4 {}
T {Input buffers} -20 -560 0 0 0.3 0.3 {}
T {Each input sees one minimum inverter whatever the latch holds. Driving the NOR gates directly loaded OUTP and OUTN} -20 -530 0 0 0.25 0.25 {}
T {differently with the held state, which moved the trip point by up to 0.4 mV at ss_cold} -20 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MS1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=SB}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MS1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=SB}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=S}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MS2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=SB}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=SET}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MS2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l13 lab=SET}
C {lab_pin.sym} 180 -250 0 0 {name=l14 lab=SB}
C {lab_pin.sym} 220 -220 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -250 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=R}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=RB}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MR1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l21 lab=RB}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=R}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MR2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=RB}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=RESET}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MR2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l29 lab=RESET}
C {lab_pin.sym} 180 150 0 0 {name=l30 lab=RB}
C {lab_pin.sym} 220 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l32 lab=VSS}

T {NOR latch, minimum devices with the PMOS stacks doubled} 480 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -450 0 0 {name=MNS1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 480 -450 0 0 {name=l34 lab=SET}
C {lab_pin.sym} 520 -420 0 0 {name=l35 lab=SET_STACK}
C {lab_pin.sym} 520 -450 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -330 0 0 {name=MNS2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -360 0 0 {name=l37 lab=SET_STACK}
C {lab_pin.sym} 480 -330 0 0 {name=l38 lab=LATCH}
C {lab_pin.sym} 520 -300 0 0 {name=l39 lab=LATCHB}
C {lab_pin.sym} 520 -330 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l41 lab=LATCHB}
C {lab_pin.sym} 480 -200 0 0 {name=l42 lab=SET}
C {lab_pin.sym} 520 -170 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 -200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l45 lab=LATCHB}
C {lab_pin.sym} 680 -200 0 0 {name=l46 lab=LATCH}
C {lab_pin.sym} 720 -170 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 720 -200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MNR1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l50 lab=RESET}
C {lab_pin.sym} 520 30 0 0 {name=l51 lab=RESET_STACK}
C {lab_pin.sym} 520 0 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=MNR2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l53 lab=RESET_STACK}
C {lab_pin.sym} 480 120 0 0 {name=l54 lab=LATCHB}
C {lab_pin.sym} 520 150 0 0 {name=l55 lab=LATCH}
C {lab_pin.sym} 520 120 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MNR3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l57 lab=LATCH}
C {lab_pin.sym} 480 250 0 0 {name=l58 lab=RESET}
C {lab_pin.sym} 520 280 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 520 250 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MNR4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l61 lab=LATCH}
C {lab_pin.sym} 680 250 0 0 {name=l62 lab=LATCHB}
C {lab_pin.sym} 720 280 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 720 250 0 0 {name=l64 lab=VSS}

T {Output buffer} 980 -220 0 0 0.3 0.3 {}
T {The second stage drives the logic's input and about 10 fF of wire} 980 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MB1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l66 lab=LATCH}
C {lab_pin.sym} 1020 -70 0 0 {name=l67 lab=BUF}
C {lab_pin.sym} 1020 -100 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=MB1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 20 0 0 {name=l69 lab=BUF}
C {lab_pin.sym} 980 50 0 0 {name=l70 lab=LATCH}
C {lab_pin.sym} 1020 80 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 50 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MB2P W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l74 lab=BUF}
C {lab_pin.sym} 1220 -70 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 1220 -100 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MB2N W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 20 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 1180 50 0 0 {name=l78 lab=BUF}
C {lab_pin.sym} 1220 80 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 50 0 0 {name=l80 lab=VSS}

T {Routing from the comparator, estimates} -20 320 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=CWS m=1 value=1f}
C {lab_pin.sym} 0 370 0 0 {name=l81 lab=S}
C {lab_pin.sym} 0 430 0 0 {name=l82 lab=VSS}
C {capa.sym} 200 400 0 0 {name=CWR m=1 value=1f}
C {lab_pin.sym} 200 370 0 0 {name=l83 lab=R}
C {lab_pin.sym} 200 430 0 0 {name=l84 lab=VSS}

C {ipin.sym} -500 -300 0 0 {name=p1 lab=S}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=R}
C {opin.sym} -500 -220 0 0 {name=p3 lab=Q}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=VSS}
