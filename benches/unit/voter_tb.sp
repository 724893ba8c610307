* Voter unit testbench

.include corner.sp
.include ../../circuits/voter.sp
.include ../../circuits/demux2.sp

.param ga=1 gb=1 gc=1 gq=0 s0=0 s1=0 istrong=1m
.param ui=125p t0=200p nbits=48

* supplies and bias branch
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ibias vcc ib 50u
rbias vcc ib 1meg

* data patterns, 20 ps edges (P and Q are PRBS7 segments 60 bits apart)
vpatp patp 0 pwl(
+ 0.0p 1 315.0p 1 335.0p -1 690.0p -1 710.0p 1 1190.0p 1 1210.0p -1 1440.0p -1 1460.0p 1
+ 1565.0p 1 1585.0p -1 1940.0p -1 1960.0p 1 2065.0p 1 2085.0p -1 2190.0p -1 2210.0p 1
+ 2440.0p 1 2460.0p -1 2690.0p -1 2710.0p 1 3065.0p 1 3085.0p -1 3190.0p -1 3210.0p 1
+ 3315.0p 1 3335.0p -1 3440.0p -1 3460.0p 1 3565.0p 1 3585.0p -1 3815.0p -1 3835.0p 1
+ 4440.0p 1 4460.0p -1 4565.0p -1 4585.0p 1 4690.0p 1 4710.0p -1 5190.0p -1 5210.0p 1
+ 5565.0p 1 5585.0p -1 5940.0p -1 5960.0p 1 6065.0p 1 6085.0p -1)

vpatq patq 0 pwl(
+ 0.0p 1 440.0p 1 460.0p -1 565.0p -1 585.0p 1 1065.0p 1 1085.0p -1 1190.0p -1 1210.0p 1
+ 1440.0p 1 1460.0p -1 1815.0p -1 1835.0p 1 2065.0p 1 2085.0p -1 2190.0p -1 2210.0p 1
+ 2315.0p 1 2335.0p -1 2565.0p -1 2585.0p 1 2690.0p 1 2710.0p -1 2815.0p -1 2835.0p 1
+ 3190.0p 1 3210.0p -1 3315.0p -1 3335.0p 1 3690.0p 1 3710.0p -1 3940.0p -1 3960.0p 1
+ 4190.0p 1 4210.0p -1 4440.0p -1 4460.0p 1 4565.0p 1 4585.0p -1 4690.0p -1 4710.0p 1
+ 4815.0p 1 4835.0p -1 4940.0p -1 4960.0p 1 5065.0p 1 5085.0p -1 5190.0p -1 5210.0p 1
+ 6065.0p 1 6085.0p -1)

* bench CML driver, 250 ohm loads like a latch output
.subckt benchdrv patp patq outp outn vcc params: gp=1 gq=0 itail=1m
bdp dp 0 v = vcc - 0.6 + 0.15*(gp*v(patp) + gq*v(patq))
bdn dn 0 v = vcc - 0.6 - 0.15*(gp*v(patp) + gq*v(patq))
rsp dp bp 50
rsn dn bn 50
xq1 outn bp e 0 npn13G2 Nx=2
xq2 outp bn e 0 npn13G2 Nx=2
itail e 0 {itail}
rlp vcc outp 250
rln vcc outn 250
.ends benchdrv

* three sub-receiver stand-ins
xda patp patq ap an vcc benchdrv gp={ga} gq=0
xdb patp patq bp bn vcc benchdrv gp={gb} gq=0
xdc patp patq cp cn vcc benchdrv gp={gc} gq={gq} itail={istrong}

* routes from the three sub-receivers, 100 um each
xcwap ap 0 cparasitic c=10f
xcwan an 0 cparasitic c=10f
xcwbp bp 0 cparasitic c=10f
xcwbn bn 0 cparasitic c=10f
xcwcp cp 0 cparasitic c=10f
xcwcn cn 0 cparasitic c=10f

* selects
vsel0 sel0 0 {s0*vdd}
vsel1 sel1 0 {s1*vdd}

vvccdut vccdut 0 {vcc}
xdut ap an bp bn cp cn sel0 sel1 outp outn vccdut vdd 0 ib voter

* load, the 8 to 4 Gb/s demultiplexer with its 4 GHz clock
.subckt benchclock ck outp outn vcc
bdp dp 0 v = vcc - 0.6 + 0.15*v(ck)
bdn dn 0 v = vcc - 0.6 - 0.15*v(ck)
rsp dp bp 50
rsn dn bn 50
xq1 cn bp e 0 npn13G2 Nx=2
xq2 cp bn e 0 npn13G2 Nx=2
itail e 0 2m
rlp vcc cp 150
rln vcc cn 150
xf1 vcc cp outp 0 npn13G2 Nx=2
xf2 vcc cn outn 0 npn13G2 Nx=2
if1 outp 0 1.5m
if2 outn 0 1.5m
.ends benchclock
vck4 ck4 0 pulse(-1 1 {t0 + 62.5p} 20p 20p 105p 250p)
xclk4 ck4 c4p c4n vcc benchclock
ibiasl vcc ibl 50u
rbiasl vcc ibl 1meg
xload outp outn c4p c4n l0p l0n l1p l1n vcc 0 ibl demux2 scale=1

.control
set noaskquit
let worst_delay = 0
let worst_swing = 1000
let total_errors = 0

* check the bias point
op
echo "operating point"
let icc_op = -i(vvccdut)
let vce_tail = v(xdut.ta) - v(xdut.eta)
let vce_buffer_tail = v(xdut.ctbuf) - v(xdut.etbuf)
print v(ib) v(xdut.rail) v(xdut.nref) vce_tail vce_buffer_tail icc_op

foreach case 1 2 3 4 5 6

* set up the case
  if $case = 1
    echo "case 1: vote, A B C agree"
    alterparam ga = 1
    alterparam gb = 1
    alterparam gc = 1
    alterparam gq = 0
    alterparam istrong = 1m
    alterparam s0 = 0
    alterparam s1 = 0
  end
  if $case = 2
    echo "case 2: vote, C inverted at three times the swing"
    alterparam gc = -1
    alterparam istrong = 3m
  end
  if $case = 3
    echo "case 3: vote, A = P, B = not P, C = Q"
    alterparam gb = -1
    alterparam gc = 0
    alterparam gq = 1
    alterparam istrong = 1m
  end
  if $case = 4
    echo "case 4: code 1 passes A"
    alterparam s0 = 1
  end
  if $case = 5
    echo "case 5: code 2 passes B"
    alterparam s0 = 0
    alterparam s1 = 1
  end
  if $case = 6
    echo "case 6: code 3 passes C"
    alterparam s0 = 1
  end
  reset

* simulate 48 bits
  tran 1p 6.4n
  let dout = v(outp) - v(outn)
  let din = v(ap) - v(an)
  let icc = -i(vvccdut)
  let pp = v(patp)
  let pq = v(patq)
  if $case = 3
    let din = v(cp) - v(cn)
  end
  if $case = 5
    let din = v(bp) - v(bn)
  end
  if $case = 6
    let din = v(cp) - v(cn)
  end
  linearize dout din icc pp pq
  let expect_p = 1
  let expect_q = 0
  if $case = 3
    let expect_p = 0
    let expect_q = 1
  end
  if $case = 5
    let expect_p = -1
  end
  if $case = 6
    let expect_p = 0
    let expect_q = 1
  end

* measure delay over eight edges
  let delay_max = 0
  let delay_sum = 0
  let nerr_delay = 0
  let m = 4
  while m < 12
    let dly = -1
    meas tran dly trig din val=0 cross=$&m targ dout val=0 cross=$&m
    if dly < 0 or dly > 60p
      echo "ERROR: delay out of range at crossing $&m"
      let nerr_delay = nerr_delay + 1
    end
    let delay_sum = delay_sum + dly
    if dly > delay_max
      let delay_max = dly
    end
    let m = m + 1
  end
  meas tran icc_avg avg icc from=1n to=6n

* compare every bit with the expected one
  let nerr = nerr_delay
  let swing = 1
  let k = 2
  while k < 47
    let tin = 200 + (k + 0.5) * 125
    let got = dout[tin + 20]
    let want = expect_p * pp[tin] + expect_q * pq[tin]
    if got * want <= 0
      let nerr = nerr + 1
    end
    if abs(got) < swing
      let swing = abs(got)
    end
    let k = k + 1
  end
  let delay_max_ps = delay_max * 1e12
  let delay_mean_ps = delay_sum * 1e12 / 8
  let swing_min_mv = swing * 1e3
  let current_ma = icc_avg * 1e3
  echo "case$case errors = $&nerr"
  echo "case$case delay_max_ps = $&delay_max_ps"
  echo "case$case delay_mean_ps = $&delay_mean_ps"
  echo "case$case swing_min_mv = $&swing_min_mv"
  echo "case$case current_ma = $&current_ma"

* keep the worst case in the const plot
  set case_errors = "$&nerr"
  set case_delay = "$&delay_max_ps"
  set case_swing = "$&swing_min_mv"
  setplot const
  let total_errors = total_errors + $case_errors
  if $case_delay > worst_delay
    let worst_delay = $case_delay
  end
  if $case_swing < worst_swing
    let worst_swing = $case_swing
  end
end

setplot const
echo "errors = $&total_errors"
echo "delay_max_ps = $&worst_delay"
echo "swing_min_mv = $&worst_swing"
.endc

.end
