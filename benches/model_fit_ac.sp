* Sub-receiver transimpedance and noise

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

* photocurrent at its average, with a unit AC drive
iph pdk pd dc {iph_average} ac 1

* starting values and the operating-point method of this attempt
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 itl1=100 itl2=100 srcsteps=0
.include model_fit_start_mode.sp

* sweep limits for the control block
.csparam ac_points={ac_points}
.csparam ac_start={ac_start}
.csparam ac_stop={ac_stop}
.csparam noise_start={noise_start}
.csparam noise_stop={noise_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transimpedance on a uniform grid for the pulse response
ac lin $&ac_points $&ac_start $&ac_stop
let transimpedance = v(xsr.smn) - v(xsr.smp)
wrdata model_fit_ac.txt transimpedance

* output noise at the sampler input
noise v(xsr.smn, xsr.smp) iph dec 40 $&noise_start $&noise_stop 1
setplot noise2
echo "@@ output_noise_v_rms $&onoise_total"
rusage time totiter
quit
.endc
.end
