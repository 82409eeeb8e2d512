v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VDD dir=inout}
L 7 130 -50 150 -50 {}
T {VDD} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSS dir=inout}
L 7 130 -30 150 -30 {}
T {VSS} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=PL dir=inout}
L 7 130 -10 150 -10 {}
T {PL} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=NL dir=inout}
L 7 130 10 150 10 {}
T {NL} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=PG dir=in}
L 4 -150 -50 -130 -50 {}
T {PG} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VCP dir=in}
L 4 -150 -30 -130 -30 {}
T {VCP} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VCN dir=in}
L 4 -150 -10 -130 -10 {}
T {VCN} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=B0 dir=in}
L 4 -150 10 -130 10 {}
T {B0} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=B1 dir=in}
L 4 -150 30 -130 30 {}
T {B1} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=B2 dir=in}
L 4 -150 50 -130 50 {}
T {B2} -125 46 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=X dir=inout}
L 7 130 30 150 30 {}
T {X} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=NCOPY dir=inout}
L 7 130 50 150 50 {}
T {NCOPY} 125 46 0 1 0.2 0.2 {}
