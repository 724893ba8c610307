* Sub-receiver eye with PRBS7 photocurrent

* corner, cells, channel, sub-receiver level and run values
.include model_fit_setup.sp
.include model_fit_values.sp
.include model_fit_bench.sp

* sub-diode, bond wire and sub-receiver
xpd pd pdk subdiode
rpdk pdk pdbias 1
xbw pd in bondwire
xsr in clk8p clk8n
+ ce0 ce1 ce2 ce3 ce4 ce5 ce6 co0 co1 co2 co3 co4 co5 co6
+ evp evn odp odn
+ vcc vcc vcc vdd 0
+ b_tia b_pa1 b_pa2 b_ofs b_se b_so b_de b_do b_ck subreceiver

* photocurrent: the PWL gives each edge two corners, and an RC of the
* sub-diode's 5.3 ps transit time shapes it, so the edges add few breakpoints
.include model_fit_photocurrent.sp
rph phv phf 1k
cph phf 0 5.305f
gph pdk pd phf 0 1u

* starting values and the operating-point method of this attempt
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 itl1=100 itl2=100 srcsteps=0
.include model_fit_start_mode.sp

.tran 0.5p {t_stop} 0 {max_step}
.save v(xsr.smn) v(xsr.smp) v(evp) v(evn) v(odp) v(odn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let sampler_input = v(xsr.smn) - v(xsr.smp)
wrdata model_fit_eye.txt sampler_input
rusage time totiter traniter tranpoints
quit
.endc
.end
