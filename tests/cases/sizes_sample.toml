# Sizes for the load check's test. The mirror unit loads at every corner. BSIM4's parameter
# check rejects the 0.42 um wide bin at L = 20 um at every ss corner (Pclm negative), and no
# model bin holds the last device's length, so it fails everywhere.

[device.mirror_unit]
kind = "nfet_01v8"
w = 4.0
l = 2.0
fingers = 1
multiplier = 65

[device.trickle]
kind = "pfet_01v8"
w = 0.42
l = 20.0
fingers = 1
multiplier = 16

[device.past_last_bin]
kind = "nfet_01v8"
w = 4.0
l = 20.205
fingers = 1
multiplier = 1

[device.main_cap]
kind = "cap_mim_m3_1"
w = 16.0
l = 16.0
multiplier = 8
