* MAZVOTE trim bench: one sub-receiver with a mismatched even sampler

* corner, cells, channel and sub-receiver
.include trim_setup.sp

* timing, photocurrent, codes and the run's vectors
.include trim_stimulus.sp

* starting values of every node, from the blocks' own solves
.include trim_nodesets.sp

* supplies
vsupply vcc 0 dc {vcc_chip}
vlogic vdd 0 dc {vdd_chip}

* bias block from a 100 uA reference with its source's own 1 Mohm
* The sub-receiver takes the first nine branches, as sub-receiver A does in
* the lane. The spare branches sit on vcc, as the lane's spares do.
iref vcc irefp dc 100u
riref vcc irefp 1meg
xbias irefp
+ b_tia b_pa1 b_pa2 b_ofs b_se b_so b_de b_do b_ck vcc
+ vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc
+ vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc
+ vcc vcc vcc vdd 0 bias

* photocurrent: the PWL gives each edge two corners, and an RC of the
* sub-diode's 5.3 ps transit time shapes it, as in the lane
rph phv phf 1k
cph phf 0 5.305f
gph pdk anode phf 0 1u

* sub-diode and bond wire
xdiode anode pdk subdiode
rpdk pdk vcc 1
xbond anode in bondwire

* 8 GHz clock from 50 ohm with 20 ps edges, held with clk8p low until t_clock
vclkp clksp 0 pulse({vcc_chip - 0.5} {vcc_chip} {t_clock} 20p 20p 42.5p 125p)
vclkn clksn 0 pulse({vcc_chip} {vcc_chip - 0.5} {t_clock} 20p 20p 42.5p 125p)
rclkp clksp clk8p 50
rclkn clksn clk8n 50

* clock termination and pin route, as in the lane
xtermp clk8p vcc 0 rppd w=10u l=1.66u
xtermn clk8n vcc 0 rppd w=10u l=1.66u
xw_k8p clk8p 0 cparasitic c=30f
xw_k8n clk8n 0 cparasitic c=30f

* the sub-receiver, even DAC on ce0 to ce6, odd DAC on co0 to co6
xsr in clk8p clk8n ce0 ce1 ce2 ce3 ce4 ce5 ce6 co0 co1 co2 co3 co4 co5 co6
+ evp evn odp odn vcc vcc vcc vdd 0
+ b_tia b_pa1 b_pa2 b_ofs b_se b_so b_de b_do b_ck subreceiver

* The lane's run options: see benches/lane.sp for chgtol and trtol
.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 itl1=100 itl2=100 chgtol=1e-16 trtol=40

* devices started off and the operating-point method
.include trim_start_control.sp

* the even sampler's mismatch sample
.include trim_mismatch.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata trim.dat v(evp) v(evn) v(odp) v(odn) v(xsr.ckp) v(xsr.ckn) v(xsr.smp) v(xsr.smn) v(xsr.xofs.x) v(phf)
rusage time totiter traniter tranpoints accept rejected trantime
quit
.endc
.end
