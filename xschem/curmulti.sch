v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitance multiplier, G = 8 (B + 1)} -400 -600 0 0 0.4 0.4 {}
T {The start-up supply pin VDDS and the N copy's port are joined here} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -480 0 1 {name=p1 lab=X}
C {devices/ipin.sym} -400 -450 0 0 {name=p2 lab=B0}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=B1}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -400 -360 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -330 0 1 {name=p6 lab=VSS}
C {cap_array.sym} 0 -400 0 0 {name=xcap}
C {devices/lab_pin.sym} 150 -420 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} 150 -400 0 1 {name=l2 lab=N}
C {devices/lab_pin.sym} 150 -380 0 1 {name=l3 lab=VSS}
C {gm_cell.sym} 0 -150 0 0 {name=xgm}
C {devices/lab_pin.sym} 150 -180 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 150 -160 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -150 -180 0 0 {name=l6 lab=VREF}
C {devices/lab_pin.sym} -150 -160 0 0 {name=l7 lab=N}
C {devices/lab_pin.sym} -150 -140 0 0 {name=l8 lab=PG}
C {devices/lab_pin.sym} 150 -140 0 1 {name=l9 lab=PL}
C {devices/lab_pin.sym} 150 -120 0 1 {name=l10 lab=NL}
C {bias.sym} 0 150 0 0 {name=xbias}
C {devices/lab_pin.sym} 150 90 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 150 110 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 150 130 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 150 150 0 1 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 150 170 0 1 {name=l15 lab=PG}
C {devices/lab_pin.sym} 150 190 0 1 {name=l16 lab=VCP}
C {devices/lab_pin.sym} 150 210 0 1 {name=l17 lab=VCN}
C {mirror_bank.sym} 600 -150 0 0 {name=xbank}
C {devices/lab_pin.sym} 750 -200 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 750 -180 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 750 -160 0 1 {name=l20 lab=PL}
C {devices/lab_pin.sym} 750 -140 0 1 {name=l21 lab=NL}
C {devices/lab_pin.sym} 450 -200 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 450 -180 0 0 {name=l23 lab=VCP}
C {devices/lab_pin.sym} 450 -160 0 0 {name=l24 lab=VCN}
C {devices/lab_pin.sym} 450 -140 0 0 {name=l25 lab=B0}
C {devices/lab_pin.sym} 450 -120 0 0 {name=l26 lab=B1}
C {devices/lab_pin.sym} 450 -100 0 0 {name=l27 lab=B2}
C {devices/lab_pin.sym} 750 -120 0 1 {name=l28 lab=X}
C {devices/lab_pin.sym} 750 -100 0 1 {name=l29 lab=N}
