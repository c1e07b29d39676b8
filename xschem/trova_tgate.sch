v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling switch, VIN (A) to TOP_P (B), with a leakage replica to TOP_N (C). Even finger counts keep the drains, on TOP_P, inside} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=28 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {LVT, because a standard pair leaves 20 to 145 kOhm at mid-supply at ss_cold. L = 0.25 leaks a tenth of L = 0.15 in hold at ff_hot for the same conductance per um2. Narrow, since the dummy's error with a stiff source grows with W L} 60 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP W=21 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=SB}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=B}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {W/L of 42 carries the gate near 0.95 V at ss_cold, where the NMOS is nearly off. L = 0.5 gives the least injection plus hold leakage at that conductance, and two fingers leak less than four} 60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MND W=7 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=B}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=SB}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=B}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
T {NMOS dummy on TOP_P, clocked in antiphase, takes back part of the NMOS channel charge. At 7 um it centres the error band between the NMOS charge at the bottom and the PMOS charge at the top, and its channel, on in hold, keeps TOP_P's fixed part within its window over the corners. A PMOS dummy would bend the transfer curve, because its channel comes and goes between 0.4 and 1.1 V} 660 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MR W=4 L=0.42 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=A}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=C}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=VDD}
T {Always off. Leaks from the pin into TOP_N (C) as MP leaks into TOP_P, so that a pin at VREF after the sampling instant moves both held plates alike at 110 C. Short, so that 4 um in 2 um fingers matches MP's leakage at ff_hot (822 against 818 nA into a plate at 0.04 V) for 1.4 fF, which is what TOP_N's fixed part has room for} 60 380 0 0 0.3 0.3 {}
C {capa.sym} 300 100 0 0 {name=CWA m=1 value=5f}
C {lab_pin.sym} 300 70 0 0 {name=l9 lab=A}
C {lab_pin.sym} 300 130 0 0 {name=l10 lab=VSS}
T {VIN routing to the switch, estimate} 330 90 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=B}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=C}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=S}
C {ipin.sym} -300 20 0 0 {name=p4 lab=SB}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
