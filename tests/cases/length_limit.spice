* MOS length against the kit's model bins
* Load the combined library, whose continuous bins end at 20.2 um. The discrete bins that
* libs.tech/ngspice/sky130.lib.spice loads reach 100 um and would hide the limit.
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=1

* Diode-connect the device across the supply
Vdd vdd 0 1.8
X1 {terminals} {device} w=4 l={length} nf=1

.control
set num_threads=1
op
let current = -i(Vdd)
print current
.endc
.end
