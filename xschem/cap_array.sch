v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor array with the compensation branch at N} -200 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=X}
C {devices/iopin.sym} -200 -170 0 1 {name=p2 lab=N}
C {devices/iopin.sym} -200 -140 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CMAIN model=cap_mim_m3_1 W=15.65 L=15.65 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=X}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RCOMP W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l3 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l4 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 20 0 0 {name=CCOMP model=cap_mim_m3_1 W=15.65 L=15.65 MF=14 spiceprefix=X}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l6 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 200 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
