* Operating-point guard of the core
* Include right after each op, with the variable gain_v set; the post script judges the point
echo "point g$gain_v" >> op_points.txt
print all >> op_points.txt
let guard_v = abs(v(xdut.n) - v(xdut.vref))
echo "guard_g$gain_v = $&guard_v"
