* Device table point by a second method
{models}
.option seed=1

* nfet_01v8 and pfet_01v8 at the point, source and body grounded, gates driven for AC
Vd1 d1 0 0.45
Vg1 g1 0 dc {vgs_n} ac 1
X1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1
Vd2 d2 0 -0.45
Vg2 g2 0 dc -{vgs_p} ac 1
X2 d2 g2 0 0 sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1

.control
set num_threads=1
set numdgt=9

* Step each gate 1 mV either side of the point
dc Vg1 {vgs_n_low} {vgs_n_high} 0.001
let current = abs(i(Vd1))
let n_gate_low = current[0]
let n_gate_high = current[2]
print n_gate_low n_gate_high
dc Vg2 -{vgs_p_high} -{vgs_p_low} 0.001
let current = abs(i(Vd2))
let p_gate_high = current[0]
let p_gate_low = current[2]
print p_gate_low p_gate_high

* Step each drain from 0.40 to 0.50 V
dc Vd1 0.4 0.5 0.05
let current = abs(i(Vd1))
let n_drain_40 = current[0]
let n_drain_45 = current[1]
let n_drain_50 = current[2]
print n_drain_40 n_drain_45 n_drain_50
dc Vd2 -0.5 -0.4 0.05
let current = abs(i(Vd2))
let p_drain_50 = current[0]
let p_drain_45 = current[1]
let p_drain_40 = current[2]
print p_drain_40 p_drain_45 p_drain_50

* Read the gate current at 1 MHz in saturation, then with each drain on its source
alter Vd1 dc = 0.45
alter Vd2 dc = -0.45
ac lin 1 1meg 1meg
let n_cgg = abs(imag(i(Vg1)))/(2*3.141592653589793*1e6)
let p_cgg = abs(imag(i(Vg2)))/(2*3.141592653589793*1e6)
print n_cgg p_cgg
alter Vd1 dc = 0
alter Vd2 dc = 0
ac lin 1 1meg 1meg
let n_cgg0 = abs(imag(i(Vg1)))/(2*3.141592653589793*1e6)
let p_cgg0 = abs(imag(i(Vg2)))/(2*3.141592653589793*1e6)
print n_cgg0 p_cgg0
.endc
.end
