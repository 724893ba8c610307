* Bias references from a cold start

* Every block sits alone on its own supplies, its pins held at their lane
* levels and its bias pin fed 50 uA (the bias block 100 uA) from an ideal
* source. In the transient every source ramps from zero over the same time,
* the bias currents with the supplies, so each block starts with no power
* at all. The DC values are the full ones. A nonzero alone keeps only that
* block in the deck, and solving adds the latch states its DC solve needs.
* The 1 Gohm shunts are those of the lane's block solves. With 1 Mohm the
* voter and demux2 found no DC solution at the cold corners.
* The supplies ramp in 20 ns. With 5 ns the beta helpers, whose collector
* resistors keep them under BVCEO, saturated while they charged their tail
* bases, and the sampler at fast_hot and demux2 at fast_cold stopped with a
* time step too small. A real supply ramps far slower than either.
.param ramp=20n
.param photo=27.85u
.param alone=0
.param solving=0

* TIA at the average photocurrent, its correction input fed by half of it
.if (alone == 0 || alone == 1)
vcc_tia vcc_tia 0 dc {vcc} pwl(0 0 {ramp} {vcc})
itia vcc_tia b_tia dc 50u pwl(0 0 {ramp} 50u)
rtia vcc_tia b_tia 1g
iph 0 tia_in dc {photo} pwl(0 0 {ramp} {photo})
icorr 0 tia_corr dc {photo/2} pwl(0 0 {ramp} {photo/2})
xtia tia_in tia_out tia_ref tia_corr vcc_tia 0 b_tia tia
.endif

* PA1 and PA2, inputs balanced at their drivers' output level
.if (alone == 0 || alone == 2)
vcc_pa1 vcc_pa1 0 dc {vcc} pwl(0 0 {ramp} {vcc})
ipa1 vcc_pa1 b_pa1 dc 50u pwl(0 0 {ramp} 50u)
rpa1 vcc_pa1 b_pa1 1g
vpa1 pa1_in 0 dc {vcc-0.9} pwl(0 0 {ramp} {vcc-0.9})
xpa1 pa1_in pa1_in pa1_outp pa1_outn vcc_pa1 0 b_pa1 postamp
.endif

.if (alone == 0 || alone == 3)
vcc_pa2 vcc_pa2 0 dc {vcc} pwl(0 0 {ramp} {vcc})
ipa2 vcc_pa2 b_pa2 dc 50u pwl(0 0 {ramp} 50u)
rpa2 vcc_pa2 b_pa2 1g
vpa2 pa2_in 0 dc {vcc-0.95} pwl(0 0 {ramp} {vcc-0.95})
xpa2 pa2_in pa2_in pa2_outp pa2_outn vcc_pa2 0 b_pa2 postamp rload=150 rfeed=600 rtail1=159 rtail2=52
.endif

* Offset loop, its output held at the TIA replica input near 0.84 V
.if (alone == 0 || alone == 4)
vcc_ofs vcc_ofs 0 dc {vcc} pwl(0 0 {ramp} {vcc})
iofs vcc_ofs b_ofs dc 50u pwl(0 0 {ramp} 50u)
rofs vcc_ofs b_ofs 1g
vofs ofs_in 0 dc {vcc-1} pwl(0 0 {ramp} {vcc-1})
vofs_corr ofs_corr 0 dc 0.84 pwl(0 0 {ramp} 0.84)
xofs ofs_in ofs_in ofs_corr vcc_ofs 0 b_ofs offset_loop
.endif

* Even sampler, its DAC pins sunk at the 160 uA of code 64, clock held
.if (alone == 0 || alone == 5)
vcc_se vcc_se 0 dc {vcc} pwl(0 0 {ramp} {vcc})
ise vcc_se b_se dc 50u pwl(0 0 {ramp} 50u)
rse vcc_se b_se 1g
vse_in se_in 0 dc {vcc-1} pwl(0 0 {ramp} {vcc-1})
vse_ckp se_ckp 0 dc {vcc-0.85} pwl(0 0 {ramp} {vcc-0.85})
vse_ckn se_ckn 0 dc {vcc-1.16} pwl(0 0 {ramp} {vcc-1.16})
ise_dacp se_dacp 0 dc 160u pwl(0 0 {ramp} 160u)
ise_dacn se_dacn 0 dc 160u pwl(0 0 {ramp} 160u)
xse se_in se_in se_ckp se_ckn se_dacp se_dacn se_outp se_outn vcc_se 0 b_se sampler
.if (solving == 1)
.nodeset v(xse.xms.mp)={vcc} v(xse.xms.mn)={vcc-0.25} v(xse.slp)={vcc} v(xse.sln)={vcc-0.25}
.nodeset v(se_outp)={vcc} v(se_outn)={vcc-0.25}
.endif
.endif

* Odd sampler, the same with the clock held the other way
.if (alone == 0 || alone == 6)
vcc_so vcc_so 0 dc {vcc} pwl(0 0 {ramp} {vcc})
iso vcc_so b_so dc 50u pwl(0 0 {ramp} 50u)
rso vcc_so b_so 1g
vso_in so_in 0 dc {vcc-1} pwl(0 0 {ramp} {vcc-1})
vso_ckp so_ckp 0 dc {vcc-1.16} pwl(0 0 {ramp} {vcc-1.16})
vso_ckn so_ckn 0 dc {vcc-0.85} pwl(0 0 {ramp} {vcc-0.85})
iso_dacp so_dacp 0 dc 160u pwl(0 0 {ramp} 160u)
iso_dacn so_dacn 0 dc 160u pwl(0 0 {ramp} 160u)
xso so_in so_in so_ckp so_ckn so_dacp so_dacn so_outp so_outn vcc_so 0 b_so so_bl sampler_ms
.if (solving == 1)
.nodeset v(xso.mp)={vcc} v(xso.mn)={vcc-0.25} v(so_outp)={vcc} v(so_outn)={vcc-0.25}
.endif
.endif

* DAC at code 64, its outputs held at the sampler's emitter level
.if (alone == 0 || alone == 7)
vcc_dac vcc_dac 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vdd_dac vdd_dac 0 dc {vdd} pwl(0 0 {ramp} {vdd})
idac vcc_dac b_dac dc 50u pwl(0 0 {ramp} 50u)
rdac vcc_dac b_dac 1g
vdac_out dac_out 0 dc 0.67 pwl(0 0 {ramp} 0.67)
xdac 0 0 0 0 0 0 vdd_dac dac_out dac_out vcc_dac vdd_dac 0 b_dac threshold_dac
.endif

* Voter, every input high, selects at code 0
.if (alone == 0 || alone == 8)
vcc_vote vcc_vote 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vdd_vote vdd_vote 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ivote vcc_vote b_vote dc 50u pwl(0 0 {ramp} 50u)
rvote vcc_vote b_vote 1g
vvote_low vote_low 0 dc {vcc-0.24} pwl(0 0 {ramp} {vcc-0.24})
xvote vcc_vote vote_low vcc_vote vote_low vcc_vote vote_low 0 0 vote_outp vote_outn vcc_vote vdd_vote 0 b_vote voter
.endif

* Clock buffer, 8 GHz input held low
.if (alone == 0 || alone == 9)
vcc_ckb vcc_ckb 0 dc {vcc} pwl(0 0 {ramp} {vcc})
ickb vcc_ckb b_ckb dc 50u pwl(0 0 {ramp} 50u)
rckb vcc_ckb b_ckb 1g
vckb_low ckb_low 0 dc {vcc-0.25} pwl(0 0 {ramp} {vcc-0.25})
xckb ckb_low vcc_ckb ckb_outp ckb_outn vcc_ckb 0 b_ckb clock_buffer
.endif

* Divider in reset, clock held
.if (alone == 0 || alone == 10)
vcc_div vcc_div 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vdd_div vdd_div 0 dc {vdd} pwl(0 0 {ramp} {vdd})
idiv vcc_div b_div dc 50u pwl(0 0 {ramp} 50u)
rdiv vcc_div b_div 1g
vdiv_ckp div_ckp 0 dc {vcc-1.18} pwl(0 0 {ramp} {vcc-1.18})
vdiv_ckn div_ckn 0 dc {vcc-0.89} pwl(0 0 {ramp} {vcc-0.89})
xdiv div_ckp div_ckn vdd_div div_outp div_outn vcc_div vdd_div 0 b_div divider2
.if (solving == 1)
.nodeset v(xdiv.an)={vcc} v(xdiv.ap)={vcc-0.25} v(div_outn)={vcc} v(div_outp)={vcc-0.25}
.endif
.endif

* First- and second-level demultiplexers, data high, clock held
.if (alone == 0 || alone == 11)
vcc_dm1 vcc_dm1 0 dc {vcc} pwl(0 0 {ramp} {vcc})
idm1 vcc_dm1 b_dm1 dc 50u pwl(0 0 {ramp} 50u)
rdm1 vcc_dm1 b_dm1 1g
vdm1_low dm1_low 0 dc {vcc-0.26} pwl(0 0 {ramp} {vcc-0.26})
vdm1_ckp dm1_ckp 0 dc {vcc-1.18} pwl(0 0 {ramp} {vcc-1.18})
vdm1_ckn dm1_ckn 0 dc {vcc-0.89} pwl(0 0 {ramp} {vcc-0.89})
xdm1 vcc_dm1 dm1_low dm1_ckp dm1_ckn dm1_0p dm1_0n dm1_1p dm1_1n vcc_dm1 0 b_dm1 demux2 scale=1
.if (solving == 1)
.nodeset v(xdm1.m0p)={vcc} v(xdm1.m0n)={vcc-0.25} v(xdm1.s0p)={vcc} v(xdm1.s0n)={vcc-0.25}
.nodeset v(dm1_0p)={vcc} v(dm1_0n)={vcc-0.25} v(xdm1.m1p)={vcc} v(xdm1.m1n)={vcc-0.25}
.nodeset v(dm1_1p)={vcc} v(dm1_1n)={vcc-0.25}
.endif
.endif

.if (alone == 0 || alone == 12)
vcc_dm2 vcc_dm2 0 dc {vcc} pwl(0 0 {ramp} {vcc})
idm2 vcc_dm2 b_dm2 dc 50u pwl(0 0 {ramp} 50u)
rdm2 vcc_dm2 b_dm2 1g
vdm2_low dm2_low 0 dc {vcc-0.25} pwl(0 0 {ramp} {vcc-0.25})
vdm2_ckp dm2_ckp 0 dc {vcc-1.18} pwl(0 0 {ramp} {vcc-1.18})
vdm2_ckn dm2_ckn 0 dc {vcc-0.89} pwl(0 0 {ramp} {vcc-0.89})
xdm2 vcc_dm2 dm2_low dm2_ckp dm2_ckn dm2_0p dm2_0n dm2_1p dm2_1n vcc_dm2 0 b_dm2 demux2 scale=0.4
.if (solving == 1)
.nodeset v(xdm2.m0p)={vcc} v(xdm2.m0n)={vcc-0.25} v(xdm2.s0p)={vcc} v(xdm2.s0n)={vcc-0.25}
.nodeset v(dm2_0p)={vcc} v(dm2_0n)={vcc-0.25} v(xdm2.m1p)={vcc} v(xdm2.m1n)={vcc-0.25}
.nodeset v(dm2_1p)={vcc} v(dm2_1n)={vcc-0.25}
.endif
.endif

* Converter, input high
.if (alone == 0 || alone == 13)
vcc_cnv vcc_cnv 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vdd_cnv vdd_cnv 0 dc {vdd} pwl(0 0 {ramp} {vdd})
icnv vcc_cnv b_cnv dc 50u pwl(0 0 {ramp} 50u)
rcnv vcc_cnv b_cnv 1g
vcnv_low cnv_low 0 dc {vcc-0.25} pwl(0 0 {ramp} {vcc-0.25})
xcnv vcc_cnv cnv_low cnv_out vcc_cnv vdd_cnv 0 b_cnv cml_to_cmos
.endif

* Bias block on its 100 uA reference
* Each branch drives a source at its load's pin level, in the lane's order:
* HBT references near vcc - 0.9 V, NMOS diodes near 0.9 V, the three spare
* branches on vcc.
.if (alone == 0 || alone == 14)
vcc_bias vcc_bias 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vdd_bias vdd_bias 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vcc_bias b_ref dc 100u pwl(0 0 {ramp} 100u)
rref vcc_bias b_ref 1g
vload_hbt load_hbt 0 dc {vcc-0.9} pwl(0 0 {ramp} {vcc-0.9})
vload_mos load_mos 0 dc 0.9 pwl(0 0 {ramp} 0.9)
xbias b_ref
+ load_hbt load_hbt load_hbt load_mos load_hbt load_hbt load_hbt load_hbt load_mos
+ load_hbt load_hbt load_hbt load_mos load_hbt load_hbt load_hbt load_hbt load_mos
+ load_hbt load_hbt load_hbt load_mos load_hbt load_hbt load_hbt load_hbt load_mos
+ load_mos load_mos load_mos load_mos load_mos load_mos load_mos load_mos load_mos load_mos load_mos
+ load_mos load_mos load_mos load_mos load_mos load_mos load_mos load_mos load_mos load_mos load_mos
+ vcc_bias vcc_bias vcc_bias vcc_bias vdd_bias 0 bias
.endif

* Integrate with gear, with 1 fF on every node
* With the trapezoidal rule the DAC and demux2 stopped in the ramp, with NaN
* in the self-heating of a unit sink or a latch tail. With gear alone a
* demux2 latch tail still stopped the run at one corner or another as the
* tails turn on, about 8 ns into the start, with no ringing in the rail.
* 1 fF is small beside the pF that set the settling times.
.option method=gear cshunt=1e-15

.control
set num_threads=1

* List the reference devices in block order
* Where a block copies its pin current on to a second reference (voter,
* demux2, converter, bias block), the copy is read as well. Each device
* carries the number of its block's section.
set devices = ( @q.xtia.xqref.qnpn13g2[ic]
+ @q.xpa1.xqref.qnpn13g2[ic] @q.xpa2.xqref.qnpn13g2[ic]
+ @n.xofs.xmref.nsg13_hv_nmos[ids]
+ @q.xse.xms.xbias.xqref.qnpn13g2[ic]
+ @q.xso.xbias.xqref.qnpn13g2[ic]
+ @q.xdac.xqref.qnpn13g2[ic]
+ @n.xvote.xmref.nsg13_hv_nmos[ids] @q.xvote.xqref.qnpn13g2[ic]
+ @n.xckb.xmref.nsg13_hv_nmos[ids]
+ @n.xdiv.xmref.nsg13_hv_nmos[ids]
+ @n.xdm1.xmref.nsg13_hv_nmos[ids] @q.xdm1.xqref.qnpn13g2[ic]
+ @n.xdm2.xmref.nsg13_hv_nmos[ids] @q.xdm2.xqref.qnpn13g2[ic]
+ @n.xcnv.xmb.nsg13_hv_nmos[ids] @n.xcnv.xms.nsg13_lv_nmos[ids]
+ @n.xbias.xmn0.nsg13_hv_nmos[ids] @n.xbias.xbr27.xmcas.nsg13_hv_pmos[ids] )
set blocks = ( tia postamp offset_loop sampler sampler_ms threshold_dac voter clock_buffer divider2 demux2 cml_to_cmos bias )
setplot const
compose counts values 1 2 1 1 1 1 2 1 1 4 2 2
compose powers values 1 2 3 4 5 6 7 8 8 9 10 11 11 12 12 13 13 14 14
let total = length(powers)
let solved = vector(total) * 0
let started = vector(total) * 0
let drift = vector(total) * 0
let settle = vector(total) * 0
let finished = vector(total) * 0

* Run each block's start for this long, by block number, and read its drift
* over the last tenth. Each run is at least 1.3 times the time its slowest
* reference takes to come within 0.01% of its DC current at typical, which
* leaves room for the slower corners, plus the 15 ns by which the ramp
* outgrew the 5 ns it had when they were measured. The offset loop's reference still
* drifts at 100 ns, so its run stays at 100 ns. The clock buffer, divider and
* bias block charge large gate lines from 50 uA and settle last.
compose stops values 35n 40n 40n 115n 45n 45n 55n 55n 165n 165n 55n 55n 95n 615n

* Largest step of each block's start
* The TIA stopped at fast_cold with 100 ps while its loop takes hold, 4 ns into
* the start, so the blocks start with 10 ps. The bias block's slow settling
* needs no more than 50 ps, at a fifth of the cost.
compose steps values 10p 10p 10p 10p 10p 10p 10p 10p 10p 10p 10p 10p 10p 50p

* Solve each block alone at DC, then start it from zero
* The blocks run one at a time because each needs its own DC stepping
* method and time steps. With all blocks in one deck the DC solve found no
* solution and the transient stopped in a DAC reference.
let block = 1
while block <= vecmax(powers)
  alterparam alone = $&block
  alterparam solving = 1
  reset
  op
  let k = 0
  foreach device $devices
    if powers[k] = block
      let point = 0
      let point = $device
      let solved[k] = point
    end
    let k = k + 1
  end
  destroy all

* Start it from zero without the latch states, which uic would take as
* initial conditions. Read each device at the end, its drift, and its last
* time outside 2%.
  alterparam solving = 0
  reset
  let k = 0
  foreach device $devices
    if powers[k] = block
      save $device
    end
    let k = k + 1
  end
  let stop = stops[block - 1]
  let largest = steps[block - 1]
  let tail = 0.9 * stop
  tran 10p $&stop 0 $&largest uic
  let reached = time[length(time) - 1]
  let k = 0
  foreach device $devices
    if powers[k] = block
      let run = 0
      let run = $device
      let late = run[length(run) - 1]
      let ahead = time lt tail
      let earlier = run[floor(mean(ahead) * length(ahead) + 0.5)]
      let started[k] = late
      let drift[k] = 100 * abs(late - earlier) / (abs(solved[k]) + 1e-30)
      let outside = abs(run - solved[k]) gt 0.02 * abs(solved[k])
      let settle[k] = vecmax(outside * time)
      let finished[k] = reached ge 0.9999 * stop
    end
    let k = k + 1
  end
  destroy all
  let block = block + 1
end

* Report each block's worst device against its DC solve
* A DC current under 1 uA means the device was not read.
let error = 100 * abs(started - solved) / (abs(solved) + 1e-30)
let readable = (abs(solved) gt 1e-6) * finished
let worst = 0
let complete = 1
let first = 0
let b = 0
foreach name $blocks
  let last = first + counts[b] - 1
  let k = first
  while k <= last
    let position = k + 1
    let started_ua = 1e6 * started[k]
    let solved_ua = 1e6 * solved[k]
    let drift_pct = drift[k]
    let settle_ns = 1e9 * settle[k]
    echo "$name $devices[$&position]: $&started_ua uA after the cold start, $&solved_ua uA in its DC solve, within 2% after $&settle_ns ns, $&drift_pct % drift over the last tenth"
    let k = k + 1
  end
  if vecmin(readable[first,last]) > 0
    let block_error = vecmax(error[first,last])
    let block_settle = 1e9 * vecmax(settle[first,last])
    let {$name}_error_pct = block_error
    let {$name}_settle_ns = block_settle
    print {$name}_error_pct {$name}_settle_ns
    if block_error > worst
      let worst = block_error
    end
  else
    echo "Error: a reference current of $name could not be read"
    let complete = 0
  end
  let first = last + 1
  let b = b + 1
end
if complete > 0
  let worst_error_pct = worst
  print worst_error_pct
end

* Read this run's CPU seconds from /proc, since rusage reports wall time in
* this ngspice build
let cpu_s = `python3 -c "import os; pid = os.getppid(); stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print((int(fields[11]) + int(fields[12])) / os.sysconf('sc_clk_tck'.upper()))"`
print cpu_s
.endc
.end
