* SOA readout case: xq1 and xq2 over vce_max from the start, xq3 past it
* only after 110 ps, xq4 over it with its base held off, xq5 inside, and
* xq6 off with its collector switching between 1.2 V and 2.0 V in 20 ps

.subckt soa_case vcc b1 c2 b2 c3 b3 b4 e4 c5 b5 c6 b6
xq1 vcc b1 0 0 npn13G2 Nx=1
xq2 c2 b2 0 0 npn13G2 Nx=1
xq3 c3 b3 0 0 npn13G2 Nx=1
xq4 vcc b4 e4 0 npn13G2 Nx=1
xq5 c5 b5 0 0 npn13G2 Nx=1
xq6 c6 b6 0 0 npn13G2 Nx=1
.ends soa_case

vcc vcc 0 dc 2.5
vb1 b1 0 dc 0.8
vc2 c2 0 dc 2.0
vb2 b2 0 dc 0.8
vc3 c3 0 pwl(0 1.2 100p 1.2 120p 2.0)
vb3 b3 0 dc 0.8
vb4 b4 0 dc 0
ve4 e4 0 dc 0.2
vc5 c5 0 dc 1.2
vb5 b5 0 dc 0.8
vc6 c6 0 pulse(1.2 2.0 50p 20p 20p 60p 160p)
vb6 b6 0 dc 0
xtop vcc b1 c2 b2 c3 b3 b4 e4 c5 b5 c6 b6 soa_case
