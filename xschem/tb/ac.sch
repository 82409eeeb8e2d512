v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ac bench: admittance at X from 1 kHz to 100 kHz at all eight codes, X held at vdd/2 through its source} -300 -300 0 0 0.4 0.4 {}
C {curmulti.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 150 -20 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} 150 0 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 150 20 0 1 {name=l3 lab=0}
C {devices/lab_pin.sym} -150 -20 0 0 {name=l4 lab=b0}
C {devices/lab_pin.sym} -150 0 0 0 {name=l5 lab=b1}
C {devices/lab_pin.sym} -150 20 0 0 {name=l6 lab=b2}
C {devices/vsource.sym} 300 150 0 0 {name=VDD value="\{vdd\}"}
C {devices/lab_pin.sym} 300 120 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 300 180 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 420 150 0 0 {name=VX value="dc \{vdd/2\} ac 1"}
C {devices/lab_pin.sym} 420 120 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 420 180 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 540 150 0 0 {name=VB0 value=0}
C {devices/lab_pin.sym} 540 120 0 0 {name=l11 lab=b0}
C {devices/lab_pin.sym} 540 180 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 660 150 0 0 {name=VB1 value=0}
C {devices/lab_pin.sym} 660 120 0 0 {name=l13 lab=b1}
C {devices/lab_pin.sym} 660 180 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 780 150 0 0 {name=VB2 value=0}
C {devices/lab_pin.sym} 780 120 0 0 {name=l15 lab=b2}
C {devices/lab_pin.sym} 780 180 0 0 {name=l16 lab=0}
C {devices/code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
set appendwrite
set wr_singlescale
echo bench ac > op_points.txt
echo bench ac > ac_points.txt
op
let vdd_level = v(vdd)
set vdd_v = $&vdd_level

* Step all eight codes
foreach code 0 1 2 3 4 5 6 7
  .include $ROOT/xschem/tb/code.spice
  op
  .include $ROOT/xschem/tb/guard.spice

  * Sweep the admittance into X, 20 points a decade so that 10 kHz is on the grid
  ac dec 20 1k 100k
  let y = -i(vx) / v(x)
  echo point g$gain_v >> ac_points.txt
  wrdata ac_points.txt y
end
.endc
"}
