v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference with start-up, VREF and the cascode biases} -400 -560 0 0 0.4 0.4 {}
T {The start-up branch draws only from VDDS, so its settled current is read at that pin} -400 -520 0 0 0.3 0.3 {}
T {Beta multiplier} 0 -420 0 0 0.3 0.3 {}
T {VREF, a replica of the follower input over its source level} 450 -420 0 0 0.3 0.3 {}
T {Cascode biases} 800 -420 0 0 0.3 0.3 {}
T {Start-up: MST pulls PG down until MSS senses the running reference} 0 150 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -430 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -400 0 1 {name=p3 lab=VDDS}
C {devices/opin.sym} -400 -370 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} -400 -340 0 0 {name=p5 lab=PG}
C {devices/opin.sym} -400 -310 0 0 {name=p6 lab=VCP}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=VCN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MB3 W=4 L=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MB4 W=4 L=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l8 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MB2 W=4 L=2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 lab=PG}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l12 lab=NR}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MB1 W=4 L=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l13 lab=N1}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l14 lab=N1}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=RB[1:0] W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=NR,RBM}
C {devices/lab_pin.sym} 20 30 0 1 {name=l18 lab=RBM,VSS}
C {devices/lab_pin.sym} 0 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 -300 0 0 {name=MVS W=4 L=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l23 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 450 -150 0 0 {name=MVR W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l24 lab=VREF}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l25 lab=VREF}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l27 lab=VS}
C {sky130_fd_pr/res_high_po.sym} 470 0 0 0 {name=RVR[9:0] W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l28 lab=VS,RV[1:9]}
C {devices/lab_pin.sym} 470 30 0 1 {name=l29 lab=RV[1:9],VSS}
C {devices/lab_pin.sym} 450 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MCPB W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l32 lab=VCP}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l34 lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MCPS W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l35 lab=VCP}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l36 lab=N1}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MCNS W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l40 lab=PG}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l42 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MCNB W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l43 lab=VCN}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l44 lab=VCN}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MTR[31:0] W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l47 lab=VDDS,TR[1:31]}
C {devices/lab_pin.sym} -20 300 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l49 lab=VDDS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l50 lab=TR[1:31],SU}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MSS W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 1 {name=l51 lab=SU}
C {devices/lab_pin.sym} 230 300 0 0 {name=l52 lab=N1}
C {devices/lab_pin.sym} 270 300 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 270 330 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MST W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 1 {name=l55 lab=PG}
C {devices/lab_pin.sym} 430 300 0 0 {name=l56 lab=SU}
C {devices/lab_pin.sym} 470 300 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 470 330 0 1 {name=l58 lab=VSS}
