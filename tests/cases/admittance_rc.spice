* Ideal 128 pF in series with 10 kOhm, swept as the ac bench sweeps X
vx x 0 dc 0.9 ac 1
rs x m 10k
cs m 0 128p

.control
set wr_singlescale
ac dec 20 1k 100k
let y = -i(vx) / v(x)
let y_reversed = i(vx) / v(x)
wrdata admittance_rc.txt y
wrdata admittance_rc_reversed.txt y_reversed
.endc
.end
