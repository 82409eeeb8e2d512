* Bias point of the sizes file, a second simulation of the sizing's bias
{models}

VDD vdd 0 1.8

* Beta multiplier with the PMOS reference line pg and the NMOS reference line n1
{reference}
VIREF n1m n1 0
.nodeset v(pg)=1.0 v(n1)=0.6

* VREF replica over its resistor
{vref}

* Cascode bias diodes, one unit each
{cascode}

* Gate-line diodes fed by the predicted branch current, and one unit held at X
{lines}
IPL pl 0 {branch}u
INL vdd nl {branch}u
VXP xp x 0
VXN x xn 0
VX x 0 0.9

.control
set num_threads=1
op
print i(VIREF) v(vref) v(vcp) v(vcn) v(n1) v(pg)
print i(VXP) i(VXN)
dc VX 0.9 0.95 0.05
let unit_gx = (i(VX)[1] - i(VX)[0]) / 0.05
print unit_gx
.endc
.end
