* Front-end power-up from zero

* Every source ramps from zero over the same time: the supplies, the bias
* block's 100 uA reference and the photocurrent. The clock is held with clkp
* high, the photocurrent sits at its average, both DACs at code 64.
.param ramp=5n
.param photo=27.85u
.include $ROOT/channel/input_network.sp

* supplies and reference
vsupply vcc 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vlogic vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vcc iref dc 100u pwl(0 0 {ramp} 100u)
riref vcc iref 1meg

* bias block, one branch a block through a probe
* The branches of the other blocks sit on vcc, as the lane's spares do.
xbias iref
+ r_tia r_pa1 r_pa2 r_ofs r_se r_so r_de r_do vcc vcc
+ vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc
+ vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc
+ vcc vcc vcc vdd 0 bias
vb_tia r_tia b_tia dc 0
vb_pa1 r_pa1 b_pa1 dc 0
vb_pa2 r_pa2 b_pa2 dc 0
vb_ofs r_ofs b_ofs dc 0
vb_se r_se b_se dc 0
vb_so r_so b_so dc 0
vb_de r_de b_de dc 0
vb_do r_do b_do dc 0

* sub-diode at its average photocurrent, bond wire and pad
iph vcc anode dc {photo} pwl(0 0 {ramp} {photo})
xdiode anode vcc subdiode
xbond anode in bondwire
xpad in vcc 0 input_pad

* front end as in the sub-receiver
xtia in tout tref corr vcc 0 b_tia tia
xpa1 tout tref p1p p1n vcc 0 b_pa1 postamp
xpa2 p1p p1n smp smn vcc 0 b_pa2 postamp rload=150 rfeed=600 rtail1=159 rtail2=52
xofs smp smn corr vcc 0 b_ofs offset_loop

* samplers on PA2's outputs swapped, as in the sub-receiver
xse smn smp ckp ckn dep den evp evn vcc 0 b_se sampler
xso smn smp ckn ckp dop don odp odn vcc 0 b_so bl_odd sampler_ms
xdace c0 c0 c0 c0 c0 c0 c1 dep den vcc vdd 0 b_de threshold_dac
xdaco c0 c0 c0 c0 c0 c0 c1 dop don vcc vdd 0 b_do threshold_dac

* code 64 from vdd or ground through 1 kohm
rcode0 0 c0 1k
rcode1 vdd c1 1k

* clock held from 50 ohm, clkp high
vclkp clkp 0 dc {vcc-0.85} pwl(0 0 {ramp} {vcc-0.85})
vclkn clkn 0 dc {vcc-1.15} pwl(0 0 {ramp} {vcc-1.15})
rclkp clkp ckp 50
rclkn clkn ckn 50

* wire loads of the sub-receiver
xw_smp smp 0 cparasitic c=6f
xw_smn smn 0 cparasitic c=6f
xw_ckp ckp 0 cparasitic c=4f
xw_ckn ckn 0 cparasitic c=4f
xw_evp evp 0 cparasitic c=15f
xw_evn evn 0 cparasitic c=15f
xw_odp odp 0 cparasitic c=15f
xw_odn odn 0 cparasitic c=15f

* Integrate with gear and KLU, with 1 fF on every node
* gear and cshunt are the cold-start deck's settings, where the trapezoidal
* rule and a bare node stopped the ramp with NaN in a latch tail's
* self-heating. chgtol = 1e-16 lets the small charges of the DAC's unit sinks
* limit the step while the bias comes up: with the default, a 5 ns step
* stopped the slow_cold run at 113 ns with NaN in a unit sink's self-heating.
.option klu method=gear cshunt=1e-15 chgtol=1e-16

.control
set num_threads=1
save v(smp) v(smn) v(xofs.x) i(vb_tia) i(vb_pa1) i(vb_pa2) i(vb_ofs) i(vb_se) i(vb_so) i(vb_de) i(vb_do)

* Start from zero
* The run lasts long enough to show a settling time up to the 20 us limit.
* Steps of up to 5 ns give the same figures as 1 ns to 0.1 ns and 0.5 uV.
let stop = 21u
let largest = 5n
tran 10p $&stop 0 $&largest uic

* Log the residual and the integrator on the way
let residual = v(smp) - v(smn)
foreach at 0.1 0.2 0.5 1 2 3 4 5 6 7 8 10 12 16 20
  let mark = time lt $at * 1e-6
  let k = floor(mean(mark) * length(mark) - 0.5)
  let mark_mv = 1e3 * residual[k]
  let mark_x = v(xofs.x)[k]
  echo "at $at us: residual $&mark_mv mV, integrator $&mark_x V"
end
.endc

.include afe_start_judge.sp
.end
