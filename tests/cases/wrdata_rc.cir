RC step written by wrdata
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 5n 0 50p
wrdata wrdata_rc.txt v(in) v(out) i(v1)
.endc
.end
