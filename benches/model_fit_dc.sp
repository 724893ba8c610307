* PA1 and PA2 DC transfer with the samplers as load

* corner, cells, sub-receiver level and run values
.include model_fit_setup.sp
.include model_fit_values.sp
.include model_fit_bench.sp

* PA1's inputs swept differentially about the front end's operating point
vcmp cmp 0 dc {pa1_inp}
vcmn cmn 0 dc {pa1_inn}
vdiff dp cmp dc 0
ediff dn cmn dp cmp -1
rsp dp pa1p 50
rsn dn pa1n 50

* PA1, PA2, clock buffer, samplers and DACs as the sub-receiver has them
.include model_fit_chain.sp

* starting values and the operating-point method of this attempt
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 itl1=100 itl2=100 srcsteps=0
.include model_fit_start_mode.sp

.csparam sweep_half={sweep_half}
.csparam sweep_step={sweep_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let low = -sweep_half
dc vdiff $&low $&sweep_half $&sweep_step
let input = v(pa1n) - v(pa1p)
let sampler_input = v(smn) - v(smp)
wrdata model_fit_dc.txt input sampler_input
rusage time totiter
quit
.endc
.end
