v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ties TOP_N (B) to VREF (A) while SAMPLE is high} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=4 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {Standard threshold and L = 0.3, because at ff_hot with VREF across it a 0.15 um device leaks 0.35 uA and this one 10 pA. 4 um gives about 2 kOhm at ss_cold, 20 ns on the array. Two fingers put one narrow drain on TOP_N} 60 -20 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=SB}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VDD}
