* Operating-point guard of the core
* Include right after each op, with the variables gain_v, node_n and node_vref set; the post script judges the point
echo "point g$gain_v" >> op_points.txt
print all >> op_points.txt
let guard_v = abs(v($node_n) - v($node_vref))
echo "guard_g$gain_v = $&guard_v"
