v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower pair transconductor, N on side A and VREF on side B} -400 -560 0 0 0.4 0.4 {}
T {Side A output feeds the PMOS gate line, side B feeds the NMOS gate line through MQD and MQC} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -430 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -400 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -370 0 0 {name=p4 lab=N}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=PG}
C {devices/opin.sym} -400 -310 0 0 {name=p6 lab=PL}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=NL}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MCA W=4 L=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 lab=DA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MIA W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=DA}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=N}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 lab=SA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSA W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=SA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=DA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MOA W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 lab=PL}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 lab=DA}
C {devices/lab_pin.sym} 20 150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 250 -150 0 0 {name=RDEG[4:0] W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -180 0 1 {name=l17 lab=SA,RD[1:4]}
C {devices/lab_pin.sym} 250 -120 0 1 {name=l18 lab=RD[1:4],SB}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MCB W=4 L=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l23 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MIB W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l24 lab=DB}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l25 lab=VREF}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l27 lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l28 lab=SB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l29 lab=DB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 520 30 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MOB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l32 lab=QD}
C {devices/lab_pin.sym} 480 150 0 0 {name=l33 lab=DB}
C {devices/lab_pin.sym} 520 150 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 520 180 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=MQD W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l37 lab=QD}
C {devices/lab_pin.sym} 770 -300 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 770 -270 0 1 {name=l39 lab=QD}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=MQC W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l41 lab=QD}
C {devices/lab_pin.sym} 970 -300 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 970 -270 0 1 {name=l43 lab=NL}
