* Passives against the kit's models at the typical corner
.lib {pdk_root}/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include netlist/mim_w16p0_l16p0_m1.spice
.include netlist/rhpo_w0p35_l20p0_s2_m3.spice
.include netlist/rhpo_w5p73_l2p0_s1_m3.spice
.option temp=30 tnom=30

* Hold each resistor at 0.1 V and drive the capacitor at 1 MHz
XC top 0 mim_w16p0_l16p0_m1
VC top 0 dc 0 ac 1
XR1 narrow 0 0 rhpo_w0p35_l20p0_s2_m3
VR1 narrow 0 dc 0.1
XR2 wide 0 0 rhpo_w5p73_l2p0_s1_m3
VR2 wide 0 dc 0.1

.control
set num_threads=1
op
print 0.1/(-i(VR1)) 0.1/(-i(VR2))
ac lin 1 1meg 1meg
print 1e15*(-imag(i(VC)))/(2*3.141592653589793*1e6)
.endc
.end
