* MAZVOTE sub-receiver

* One of three identical sub-receivers. Each has its own supply pins so that the
* lane bench can book its energy, and its own bias branches so that a strike in
* it cannot move another sub-receiver's bias.
.subckt subreceiver in ck8p ck8n
+ ce0 ce1 ce2 ce3 ce4 ce5 ce6 co0 co1 co2 co3 co4 co5 co6
+ evp evn odp odn
+ vcc_afe vcc_smp vcc_ckb vdd_dac gnd
+ b_tia b_pa1 b_pa2 b_ofs b_se b_so b_de b_do b_ck

* input pad and front end
xpad in vcc_afe gnd input_pad
xtia in tout tref corr vcc_afe gnd b_tia tia
xpa1 tout tref p1p p1n vcc_afe gnd b_pa1 postamp
xpa2 p1p p1n smp smn vcc_afe gnd b_pa2 postamp rload=150 rfeed=600 rtail1=159 rtail2=52    $ higher swing, limits at the sampler
xofs smp smn corr vcc_afe gnd b_ofs offset_loop

* local 8 GHz clock buffer
xckb ck8p ck8n ckp ckn vcc_ckb gnd b_ck clock_buffer    $ 5 clock pairs and 14 fF: 3 in xse, 2 in xso

* Even sampler (third latch) and odd sampler (clock swapped). The TIA
* inverts, so the samplers take PA2's outputs swapped, and a sub-diode's
* light on gives a high evp, odp and lane.
xse smn smp ckp ckn dep den evp evn vcc_smp gnd b_se sampler
xso smn smp ckn ckp dop don odp odn vcc_smp gnd b_so bl_odd sampler_ms
xdace ce0 ce1 ce2 ce3 ce4 ce5 ce6 dep den vcc_smp vdd_dac gnd b_de threshold_dac
xdaco co0 co1 co2 co3 co4 co5 co6 dop don vcc_smp vdd_dac gnd b_do threshold_dac

* wire loads
xw_smp smp gnd cparasitic c=6f    $ PA2 to both samplers and loop sense, 60 um
xw_smn smn gnd cparasitic c=6f    $ PA2 to both samplers and loop sense, 60 um
xw_ckp ckp gnd cparasitic c=4f    $ clock to both samplers, 40 um
xw_ckn ckn gnd cparasitic c=4f    $ clock to both samplers, 40 um
xw_evp evp gnd cparasitic c=15f   $ even sampler to voter, 150 um
xw_evn evn gnd cparasitic c=15f   $ even sampler to voter, 150 um
xw_odp odp gnd cparasitic c=15f   $ odd sampler to voter, 150 um
xw_odn odn gnd cparasitic c=15f   $ odd sampler to voter, 150 um
.ends subreceiver
