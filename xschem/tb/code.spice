* Code inputs of the core
* Include with the variable code (0 to 7) and the variable vdd_v set; sets gain_v and the B sources
let gain = 8 * ($code + 1)
set gain_v = $&gain
let level0 = $vdd_v * ($code - 2 * floor($code / 2))
let level1 = $vdd_v * (floor($code / 2) - 2 * floor($code / 4))
let level2 = $vdd_v * floor($code / 4)
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
