* Sampler input offset, untrimmed and trimmed

* Level under test at the source, the steps around it and the DAC code
.param level=0
.param pre=0.01
.param code=64

* Supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias vcc ibias 50u
rbias vcc ibias 1meg
iref vcc iref 50u
rref vcc iref 1meg
ickb vcc ickb 50u
rckb vcc ickb 1meg

* Input through a copy of the post-amplifier's output followers
* The bench's own transistors draw no mismatch (mm_ok=0), so only the cells'
* devices move the threshold. The source starts at the level, for the
* operating point, and steps once a clock period, just after each sampling
* edge: up by pre, back, down by pre, back. Near the threshold the second
* decision so takes the level after a one, and the fourth after a zero. The
* steps are small, since a large step leaves its own memory at the input stage.
* The level sits in its own DC sources, so that a run at another level needs
* an alter and no reset.
vcmp cmp 0 {vcc-0.15}
vcmn cmn 0 {vcc-0.15}
vlevp levp cmp dc {level/2}
vlevn levn cmn dc {-level/2}
vip bp levp pwl(0 0 20p 0 30p {pre/2} 90p {pre/2} 100p 0
+ 215p 0 225p {-pre/2} 340p {-pre/2} 350p 0)
vin bn levn pwl(0 0 20p 0 30p {-pre/2} 90p {-pre/2} 100p 0
+ 215p 0 225p {pre/2} 340p {pre/2} 350p 0)
rsp bp bp1 50
rsn bn bn1 50
xfp vcc bp1 inp 0 npn13G2 Nx=2 mm_ok=0
xfn vcc bn1 inn 0 npn13G2 Nx=2 mm_ok=0
rfp inp 0 1.5k
rfn inn 0 1.5k

* Clock at 8 GHz from 50 ohm, 20 ps edges, terminated on chip
vkp kp 0 pulse({vcc-0.5} {vcc} 50p 20p 20p 42.5p 125p)
vkn kn 0 pulse({vcc} {vcc-0.5} 50p 20p 20p 42.5p 125p)
rkp kp clk8p 50
rkn kn clk8n 50
rtp clk8p vcc 50
rtn clk8n vcc 50

* Clock buffer and its route to the sampler
xckb clk8p clk8n clkp clkn vcc 0 ickb clock_buffer
xwkp clkp 0 cparasitic c=4f $ 40 um
xwkn clkn 0 cparasitic c=4f $ 40 um

* Sampler and DAC
xs inp inn clkp clkn dacp dacn outp outn vcc 0 ibias sampler
xd c0 c1 c2 c3 c4 c5 c6 dacp dacn vcc vdd 0 iref threshold_dac
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}

* Voter input pair as load
xlp lp outp le 0 npn13G2 Nx=1 mm_ok=0
xln ln outn le 0 npn13G2 Nx=1 mm_ok=0
rlp vcc lp 260
rln vcc ln 260
rle le 0 1.5k

* Integrate with gear, since the held latches start at their balanced point
* Shunts of 100 Mohm on every node let the runs near a threshold pass the first
* clock edge, where some samples stopped with a time step too small at 1 Gohm.
.option method=gear rshunt=1e8

* Guess the operating point, so that each run's solve needs no gmin stepping
.nodeset v(ibias)=1.55 v(iref)=1.44 v(ickb)=0.93 v(xs.bl)=0.82 v(xd.bl)=0.72
.nodeset v(clk8p)={vcc-0.25} v(clk8n)={vcc} v(xckb.colp)={vcc-0.32} v(xckb.coln)={vcc}
.nodeset v(xckb.tail)=1.63 v(clkp)={vcc-1.17} v(clkn)={vcc-0.85}
.nodeset v(inp)={vcc-0.99} v(inn)={vcc-0.99} v(xs.xms.xfront.ap)={vcc-0.21} v(xs.xms.xfront.an)={vcc-0.21}
.nodeset v(xs.xms.mp)={vcc-0.13} v(xs.xms.mn)={vcc-0.13} v(outp)={vcc-0.13} v(outn)={vcc-0.13}
.nodeset v(dacp)=0.67 v(dacn)=0.67 v(xd.xcfix.c)=0.55
.nodeset v(xd.xc0.c)=0.55 v(xd.xc1.c)=0.55 v(xd.xc2.c)=0.55 v(xd.xc3.c)=0.55
.nodeset v(xd.xs1.c)=0.55 v(xd.xs2.c)=0.55 v(xd.xs3.c)=0.55 v(xd.xs4.c)=0.55
.nodeset v(xd.xs5.c)=0.55 v(xd.xs6.c)=0.55 v(xd.xs7.c)=0.55

* Set the decoder's lines from the code
.nodeset v(xd.b0)={vdd*(floor(code/1)-2*floor(code/2))} v(xd.b0n)={vdd*(1-floor(code/1)+2*floor(code/2))}
.nodeset v(xd.b1)={vdd*(floor(code/2)-2*floor(code/4))} v(xd.b1n)={vdd*(1-floor(code/2)+2*floor(code/4))}
.nodeset v(xd.b2)={vdd*(floor(code/4)-2*floor(code/8))} v(xd.b2n)={vdd*(1-floor(code/4)+2*floor(code/8))}
.nodeset v(xd.b3)={vdd*(floor(code/8)-2*floor(code/16))} v(xd.b3n)={vdd*(1-floor(code/8)+2*floor(code/16))}
.nodeset v(xd.t1)={code>=16 ? vdd : 0} v(xd.t1n)={code>=16 ? 0 : vdd}
.nodeset v(xd.t2)={code>=32 ? vdd : 0} v(xd.t2n)={code>=32 ? 0 : vdd}
.nodeset v(xd.t3)={code>=48 ? vdd : 0} v(xd.t3n)={code>=48 ? 0 : vdd}
.nodeset v(xd.t4)={code>=64 ? vdd : 0} v(xd.t4n)={code>=64 ? 0 : vdd}
.nodeset v(xd.t5)={code>=80 ? vdd : 0} v(xd.t5n)={code>=80 ? 0 : vdd}
.nodeset v(xd.t6)={code>=96 ? vdd : 0} v(xd.t6n)={code>=96 ? 0 : vdd}
.nodeset v(xd.t7)={code>=112 ? vdd : 0} v(xd.t7n)={code>=112 ? 0 : vdd}

.control
set num_threads=1

* Hold the search state in the const plot, which outlasts each run
* Each run reads up to four decisions, 40 ps after each falling clock edge.
setplot const
let period = 125p
let first_read = 175p
let decisions = 4
let full = first_read + (decisions - 1) * period + 10p
let short = first_read + period + 10p
* Each edge is bisected to 200 uV, a thirtieth of the 6 mV trimmed limit and
* an eighth of a DAC step, in two bisections fewer than at 50 uV
let resolution = 200u
let trials = 0
let read = vector(4)
let last = 0
let best = 0
let best_code = 0
let untrimmed = 0
let hysteresis = 0
let threshold = 0
let level = 0
let half = 0

* Search the trim code at zero input, one bit a run from the top
* The code keeps a bit when a decision at zero is one, so the threshold lies
* below zero or zero lies inside the hysteresis band. The walk below settles
* the second case.
let code_low = 0
let code_high = 128
while code_high - code_low > 1
  let code_now = floor((code_low + code_high) / 2)
  alterparam code = $&code_now
  reset
  alter vlevp dc = 0
  alter vlevn dc = 0
  tran 1p $&full 0 4p

* Read the decisions
  let output = v(outp) - v(outn)
  let k = 0
  while k < decisions
    let at = first_read + k * period
    meas tran decision find output at=$&at
    let read[k] = decision gt 0
    let k = k + 1
  end
  if read[1] + read[3] >= 1
    let code_low = code_now
  else
    let code_high = code_now
  end
  let trials = trials + 1
  destroy all
end
echo "trim search ends at code $&code_low"

* Find the threshold at code 64, then walk from the searched code
* Each threshold is the mean of two edges: the level at which the decision
* after a one turns, and the level at which the decision after a zero turns.
* Each run narrows every edge whose bracket holds its level. The mean is where
* a level held among random decisions gives half ones. The walk steps down
* while the threshold is above zero, or up while it is below, and stops at a
* change of sign; it keeps whichever of the last two codes lies nearer zero.
let job = 0
let walking = 1
let step = 0
let span = 0.1
while walking
  if job = 0
    let code_now = 64
  end
  if job = 1
    let code_now = code_low
    let span = 0.008
  end
  if job > 1
    let code_now = code_now + step
  end
  alterparam code = $&code_now
  reset

* Start both edges from the whole span
  let one_low = -span
  let one_high = span
  let zero_low = -span
  let zero_high = span
  while (one_high - one_low > resolution) or (zero_high - zero_low > resolution)
    if one_high - one_low > zero_high - zero_low
      let level = (one_low + one_high) / 2
    else
      let level = (zero_low + zero_high) / 2
    end
    let half = level / 2
    alter vlevp dc = $&half
    let half = -level / 2
    alter vlevn dc = $&half

* End the run after the second decision when only the edge after a one
* holds the level, since the rest of the run decides nothing
    let stop = full
    let reading = decisions
    if (level <= zero_low) or (level >= zero_high)
      let stop = short
      let reading = 2
    end
    tran 1p $&stop 0 4p

* Read the decisions
    let output = v(outp) - v(outn)
    let k = 0
    while k < reading
      let at = first_read + k * period
      meas tran decision find output at=$&at
      let read[k] = decision gt 0
      let k = k + 1
    end

* Fail a run near the edges whose steps did not set the history
    if (one_high - one_low < 1m) and (zero_high - zero_low < 1m)
      if (read[0] = 0) or ((reading > 2) and (read[2] = 1))
        echo "Error: the steps of pre did not set the decisions at code $&code_now"
      end
    end

* Narrow each edge whose bracket holds the level
    if (level > one_low) and (level < one_high)
      if read[1]
        let one_high = level
      else
        let one_low = level
      end
    end
    if (level > zero_low) and (level < zero_high)
      if read[3]
        let zero_high = level
      else
        let zero_low = level
      end
    end
    let trials = trials + 1
    destroy all
  end

* Fail a threshold that the span does not hold
  if (one_low <= -span) or (zero_high >= span)
    echo "Error: threshold at code $&code_now lies outside the search span"
  end

* Refer the threshold to the pins at its operating point
  let edge_one = (one_low + one_high) / 2
  let edge_zero = (zero_low + zero_high) / 2
  let level = (edge_one + edge_zero) / 2
  let half = level / 2
  alter vlevp dc = $&half
  let half = -level / 2
  alter vlevn dc = $&half
  op
  let threshold = v(inp) - v(inn)
  destroy all
  echo "code $&code_now edges $&edge_one and $&edge_zero at the source, threshold $&threshold at the pins"

* Keep the figures and choose the next code
  if job = 0
    let untrimmed = threshold
    let hysteresis = edge_zero - edge_one
  end
  if job = 1
    let best_code = code_now
    let best = threshold
    let step = 1
    if threshold > 0
      let step = -1
    end
  end
  if job > 1
    if abs(threshold) < abs(best)
      let best_code = code_now
      let best = threshold
    end
    if threshold * last <= 0
      let walking = 0
    end
  end
  if (job > 0) and ((code_now + step < 0) or (code_now + step > 127))
    let walking = 0
  end
  if job > 6
    echo "Error: the walk from code $&code_low found no change of sign"
    let walking = 0
  end
  let last = threshold
  let job = job + 1
end

* Report in mV
let untrimmed_mv = untrimmed * 1000
let trimmed_mv = abs(best) * 1000
let trim_code = best_code
let hysteresis_mv = hysteresis * 1000
print untrimmed_mv trimmed_mv trim_code hysteresis_mv trials

* Read this run's CPU seconds from /proc, since rusage reports wall time in
* this ngspice build
let cpu_s = `python3 -c "import os; pid = os.getppid(); stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print((int(fields[11]) + int(fields[12])) / os.sysconf('sc_clk_tck'.upper()))"`
print cpu_s
.endc
.end
