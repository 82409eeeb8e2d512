* Ideal two-stage loop behind the loop bench's Tian probe

* Invert into the first stage's pole
g1 a 0 n 0 1m
r1 a 0 100k
c1 a 0 1.2n

* Drive ncopy from the second stage
g2 0 ncopy a 0 1m
r2 ncopy 0 10k
c2 ncopy 0 10p

* Load n inside the loop
cn n 0 6p

* Break the loop between ncopy and n
vprobe ncopy n dc 0 ac 0
iprobe 0 ncopy dc 0 ac 0

.control
set num_threads=1
set appendwrite
set wr_singlescale
echo bench loop > loop_points.txt

* Probe the faster loop as G = 8
set gain_v = 8
.include {ROOT}/xschem/tb/probe.spice

* Slow the first stage and probe again as G = 64
alter c1 = 6.4n
set gain_v = 64
.include {ROOT}/xschem/tb/probe.spice
.endc
.end
