RC low-pass written by wrdata in ac
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1e6 1e9
wrdata wrdata_ac.txt v(out) vdb(out)
.endc
.end
