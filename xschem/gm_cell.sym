v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 40 130 40 130 -40 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VDD dir=inout}
L 7 130 -30 150 -30 {}
T {VDD} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VSS dir=inout}
L 7 130 -10 150 -10 {}
T {VSS} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VREF dir=in}
L 4 -150 -30 -130 -30 {}
T {VREF} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=N dir=in}
L 4 -150 -10 -130 -10 {}
T {N} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=PG dir=in}
L 4 -150 10 -130 10 {}
T {PG} -125 6 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=PL dir=out}
L 4 130 10 150 10 {}
T {PL} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=NL dir=out}
L 4 130 30 150 30 {}
T {NL} 125 26 0 1 0.2 0.2 {}
