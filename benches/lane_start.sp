* MAZVOTE lane start values

* One sub-receiver's front end with its offset loop closed, at the average
* photocurrent, and the bias block. The lane takes its starting values for
* these nodes from this solve, because the blocks solved alone leave the
* loop open. The samplers are left out: their input bases draw under 1 uA
* from PA2's followers, which moves the solved loop state well under a millivolt.
.include lane_setup.sp
.include lane_start_values.sp

* supplies at the lane's own on-chip levels
vsupply vcc 0 dc {vcc_chip}
vpd pdbias 0 dc {vcc}

* bias branches as the bias block sources them
ibias_tia vcc b_tia dc 50u
ibias_pa1 vcc b_pa1 dc 50u
ibias_pa2 vcc b_pa2 dc 50u
ibias_ofs vcc b_ofs dc 50u
rbias_tia vcc b_tia 1meg
rbias_pa1 vcc b_pa1 1meg
rbias_pa2 vcc b_pa2 1meg
rbias_ofs vcc b_ofs 1meg

* sub-diode at its average photocurrent and bond wire
iph pdbias anode dc {iph_average}
xdiode anode pdbias subdiode
xbond anode in bondwire

* pad, front end and offset loop, copied from the sub-receiver
.include lane_start_frontend.sp

* bias block with its outputs held where the blocks' references put them
iref vcc iref dc 100u
riref vcc iref 1meg
vload bload 0 dc 1.2
xbias iref
+ bload bload bload bload bload bload bload bload bload bload bload bload bload
+ bload bload bload bload bload bload bload bload bload bload bload bload bload
+ bload bload bload bload bload bload bload bload bload bload bload bload bload
+ bload bload bload bload bload bload bload bload bload bload bload bload bload
+ vcc vcc 0 bias

.control
set num_threads=1
op
set filetype=ascii
write lane_start.raw
print v(smp)-v(smn)
print v(xofs.x)-v(vcc) v(xofs.fp) v(xofs.fn) v(corr) v(tref) v(xtia.rep)
print v(xbias.vgate)-v(vcc) v(xbias.vcasc)-v(vcc) i(vload)
quit
.endc
.end
