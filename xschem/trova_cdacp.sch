v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P-side binary MIM array, one unit = cap_mim_m3_1 4.3 x 4.3 um (39.8 fF at nominal cap)} 0 -260 0 0 0.4 0.4 {}
T {Units are repeated instances, so each keeps its own mismatch draw} 0 -230 0 0 0.3 0.3 {}
T {Its 128-unit capacitor never switches and its bottom plate sits on VSS. It is cut to 127 u, so that TOP_P carries 256 u with the constant parasitic of the sampling gate and the comparator input} 0 -205 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C7[126:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l70 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l71 lab=B[7]}
T {127 u} -20 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C6[63:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l60 lab=TOP}
C {lab_pin.sym} 120 30 0 0 {name=l61 lab=B[6]}
T {64 u} 100 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l50 lab=TOP}
C {lab_pin.sym} 240 30 0 0 {name=l51 lab=B[5]}
T {32 u} 220 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l40 lab=TOP}
C {lab_pin.sym} 360 30 0 0 {name=l41 lab=B[4]}
T {16 u} 340 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l30 lab=TOP}
C {lab_pin.sym} 480 30 0 0 {name=l31 lab=B[3]}
T {8 u} 460 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l20 lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=l21 lab=B[2]}
T {4 u} 580 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l10 lab=TOP}
C {lab_pin.sym} 720 30 0 0 {name=l11 lab=B[1]}
T {2 u} 700 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C0 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l00 lab=TOP}
C {lab_pin.sym} 840 30 0 0 {name=l01 lab=B[0]}
T {1 u} 820 50 0 0 0.3 0.3 {}
T {Wire loads (estimates, not drawn)} 0 150 0 0 0.4 0.4 {}
C {capa.sym} 0 250 0 0 {name=CWTOP m=1 value=10f}
C {lab_pin.sym} 0 220 0 0 {name=lw0 lab=TOP}
C {lab_pin.sym} 0 280 0 0 {name=lw1 lab=VSS}
T {top-plate routing to the array edge, 10 fF} 30 240 0 0 0.3 0.3 {}
C {capa.sym} 200 250 0 0 {name=CWB7 m=1 value=102f}
C {lab_pin.sym} 200 220 0 0 {name=lw2 lab=B[7]}
C {lab_pin.sym} 200 280 0 0 {name=lw3 lab=VSS}
C {capa.sym} 300 250 0 0 {name=CWB6 m=1 value=51f}
C {lab_pin.sym} 300 220 0 0 {name=lw4 lab=B[6]}
C {lab_pin.sym} 300 280 0 0 {name=lw5 lab=VSS}
C {capa.sym} 400 250 0 0 {name=CWB5 m=1 value=26f}
C {lab_pin.sym} 400 220 0 0 {name=lw6 lab=B[5]}
C {lab_pin.sym} 400 280 0 0 {name=lw7 lab=VSS}
C {capa.sym} 500 250 0 0 {name=CWB4 m=1 value=13f}
C {lab_pin.sym} 500 220 0 0 {name=lw8 lab=B[4]}
C {lab_pin.sym} 500 280 0 0 {name=lw9 lab=VSS}
C {capa.sym} 600 250 0 0 {name=CWB3 m=1 value=6.4f}
C {lab_pin.sym} 600 220 0 0 {name=lw10 lab=B[3]}
C {lab_pin.sym} 600 280 0 0 {name=lw11 lab=VSS}
C {capa.sym} 700 250 0 0 {name=CWB2 m=1 value=3.2f}
C {lab_pin.sym} 700 220 0 0 {name=lw12 lab=B[2]}
C {lab_pin.sym} 700 280 0 0 {name=lw13 lab=VSS}
C {capa.sym} 800 250 0 0 {name=CWB1 m=1 value=1.6f}
C {lab_pin.sym} 800 220 0 0 {name=lw14 lab=B[1]}
C {lab_pin.sym} 800 280 0 0 {name=lw15 lab=VSS}
C {capa.sym} 900 250 0 0 {name=CWB0 m=1 value=0.8f}
C {lab_pin.sym} 900 220 0 0 {name=lw16 lab=B[0]}
C {lab_pin.sym} 900 280 0 0 {name=lw17 lab=VSS}
T {bottom plates: met3 over substrate, 0.8 fF a unit} 200 300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=TOP}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=B[7:0]}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=VSS}
