v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dc bench: quiescent current and the current into X at each octave code, X held at vdd/2} -300 -300 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 420 150 0 0 {name=VX value="dc \{vdd/2\}"}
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
echo bench dc > op_points.txt
echo bench dc > dc_points.txt
op
let vdd_level = v(vdd)
set vdd_v = $&vdd_level

* Step the octave codes
foreach code 0 1 3 7
  .include $ROOT/xschem/tb/code.spice
  op
  .include $ROOT/xschem/tb/guard.spice

  * Record the supply current and the current into X, in uA
  let supply_ua = -i(vdd) * 1e6
  let x_ua = -i(vx) * 1e6
  echo point g$gain_v supply_ua $&supply_ua x_ua $&x_ua >> dc_points.txt
end
.endc
"}
