* Admittance into X
* Include right after an ac analysis, with the variables gain_v and bench_points set; the source VX holds X
let y = -i(vx) / v(x)
echo point g$gain_v >> $bench_points
wrdata $bench_points y
