* Sub-receiver front end with its offset loop closed

* The sub-receiver's operating point starts from this solve, because the
* blocks solved alone leave the offset loop open and its integrator at a rail.
.include model_fit_setup.sp
.include model_fit_values.sp

* supplies and bias branches
vsupply vcc 0 dc {vcc_chip}
vpd pdbias 0 dc {vcc_chip}
ibias_tia vcc b_tia dc 50u
ibias_pa1 vcc b_pa1 dc 50u
ibias_pa2 vcc b_pa2 dc 50u
ibias_ofs vcc b_ofs dc 50u
rbias_tia vcc b_tia 1meg
rbias_pa1 vcc b_pa1 1meg
rbias_pa2 vcc b_pa2 1meg
rbias_ofs vcc b_ofs 1meg

* sub-diode at its average photocurrent and bond wire
iph pdk pd dc {iph_average}
xpd pd pdk subdiode
rpdk pdk pdbias 1
xbw pd in bondwire

* pad, front end and offset loop as the sub-receiver has them
.include model_fit_frontend.sp

.control
set num_threads=1
op
set filetype=ascii
write model_fit_start.raw
let sampler_input = v(smn) - v(smp)
echo "@@ start_residual_v $&sampler_input"
quit
.endc
.end
