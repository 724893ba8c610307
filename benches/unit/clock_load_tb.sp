* Clock buffers on their lane loads
* Run it in a folder that holds corner.sp (benches/corner_header.sh CORNER) and
* copies of circuits/clock_buffer.sp, sampler.sp, demux2.sp and divider2.sp.

.include corner.sp
.include clock_buffer.sp
.include sampler.sp
.include demux2.sp
.include divider2.sp
.param part=1

* supplies, reset held low
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vrst rst 0 0

* bias branches
.subckt branch out vcc
ib vcc out 50u
rb vcc out 1meg
.ends branch

* CML-C clock source like a divider output, 20 ps edges
.subckt source outp outn vcc period=125p
vs s 0 pulse(-1 1 20p 20p 20p {period/2 - 20p} {period})
bp dp 0 v = vcc - 0.15 + 0.15*v(s)
bn dn 0 v = vcc - 0.15 - 0.15*v(s)
rp dp outp 100
rn dn outn 100
.ends source

* One buffer and its load a run, so each operating point stays small
.if (part == 1)

* sub-receiver buffer at 8 GHz: even sampler (3 latches), odd sampler (2)
xsrc8 i8p i8n vcc source period=125p
xb8 xbr8 vcc branch
xbuf8 i8p i8n s8p s8n vcc 0 xbr8 clock_buffer
vdin dinp 0 {vcc - 0.95}
vdinn dinn 0 {vcc - 1.0}
xbse bse vcc branch
xbso bso vcc branch
xse dinp dinn s8p s8n dep den evp evn vcc 0 bse sampler
xso dinp dinn s8n s8p dop don odp odn vcc 0 bso bl_odd sampler_ms
xw8p s8p 0 cparasitic c=4f
xw8n s8n 0 cparasitic c=4f

.elseif (part == 2)

* first divider's buffer at 8 GHz: two clock pairs
xsrck8 k8ip k8in vcc source period=125p
xbk8 bk8 vcc branch
xck8 k8ip k8in k8p k8n vcc 0 bk8 clock_buffer
xbd1 bd1 vcc branch
xdiv1 k8n k8p rst d4p d4n vcc vdd 0 bd1 divider2

.elseif (part == 3)

* 4 GHz buffer: two first-level demultiplexers and the second divider
xsrck4 k4ip k4in vcc source period=250p
xbk4 bk4 vcc branch
xck4 k4ip k4in k4p k4n vcc 0 bk4 clock_buffer
xbme bme vcc branch
xbmo bmo vcc branch
xdme d1p d1n k4p k4n e0p e0n e1p e1n vcc 0 bme demux2 scale=1
xdmo d1p d1n k4p k4n o0p o0n o1p o1n vcc 0 bmo demux2 scale=1
xbd2 bd2 vcc branch
xdiv2 k4p k4n rst d2p d2n vcc vdd 0 bd2 divider2
xw4p k4p 0 cparasitic c=15f
xw4n k4n 0 cparasitic c=15f

.else

* 2 GHz buffer: four second-level demultiplexers
xsrck2 k2ip k2in vcc source period=500p
xbk2 bk2 vcc branch
xck2 k2ip k2in k2p k2n vcc 0 bk2 clock_buffer
xb0 b0 vcc branch
xb1 b1 vcc branch
xb2 b2 vcc branch
xb3 b3 vcc branch
xd0 d1p d1n k2p k2n l0p l0n l4p l4n vcc 0 b0 demux2 scale=0.4
xd1 d1p d1n k2p k2n l1p l1n l5p l5n vcc 0 b1 demux2 scale=0.4
xd2 d1p d1n k2p k2n l2p l2n l6p l6n vcc 0 b2 demux2 scale=0.4
xd3 d1p d1n k2p k2n l3p l3n l7p l7n vcc 0 b3 demux2 scale=0.4
xw2p k2p 0 cparasitic c=20f
xw2n k2n 0 cparasitic c=20f

* Start every latch in one state, since four balanced copies defeat the solver
.nodeset v(xd0.m0p)={vcc} v(xd0.m0n)={vcc - 0.25} v(xd0.s0p)={vcc} v(xd0.s0n)={vcc - 0.25} v(xd0.m1p)={vcc} v(xd0.m1n)={vcc - 0.25} v(l0p)={vcc} v(l0n)={vcc - 0.25} v(l4p)={vcc} v(l4n)={vcc - 0.25}
.nodeset v(xd1.m0p)={vcc} v(xd1.m0n)={vcc - 0.25} v(xd1.s0p)={vcc} v(xd1.s0n)={vcc - 0.25} v(xd1.m1p)={vcc} v(xd1.m1n)={vcc - 0.25} v(l1p)={vcc} v(l1n)={vcc - 0.25} v(l5p)={vcc} v(l5n)={vcc - 0.25}
.nodeset v(xd2.m0p)={vcc} v(xd2.m0n)={vcc - 0.25} v(xd2.s0p)={vcc} v(xd2.s0n)={vcc - 0.25} v(xd2.m1p)={vcc} v(xd2.m1n)={vcc - 0.25} v(l2p)={vcc} v(l2n)={vcc - 0.25} v(l6p)={vcc} v(l6n)={vcc - 0.25}
.nodeset v(xd3.m0p)={vcc} v(xd3.m0n)={vcc - 0.25} v(xd3.s0p)={vcc} v(xd3.s0n)={vcc - 0.25} v(xd3.m1p)={vcc} v(xd3.m1n)={vcc - 0.25} v(l3p)={vcc} v(l3n)={vcc - 0.25} v(l7p)={vcc} v(l7n)={vcc - 0.25}
.endif

* static data into the demultiplexers
vd1p d1p 0 {vcc}
vd1n d1n 0 {vcc - 0.25}

.control
set noaskquit
set num_threads=1
set failures = 0
set part = 1

* edges of each buffer's last full period before 3 ns
foreach name s8 k8 k4 k2
  alterparam part=$part
  reset
  destroy all
  tran 0.5p 3.2n
  let vd = v({$name}p) - v({$name}n)
  let vlow = v({$name}p)
  let hi = -1e99
  let lo = -1e99
  let low_se = -1e99
  meas tran hi max vd from=1.9n to=3n
  meas tran lo min vd from=1.9n to=3n
  meas tran low_se min vlow from=1.9n to=3n
  let v20 = lo + 0.2*(hi - lo)
  let v50 = lo + 0.5*(hi - lo)
  let v80 = lo + 0.8*(hi - lo)
  let t50r = -1e99
  let t50f = -1e99
  let t20r = -1e99
  let t80r = -1e99
  let t20f = -1e99
  let t80f = -1e99
  meas tran t50r when vd=$&v50 rise=last from=2n to=3n
  meas tran t50f when vd=$&v50 fall=last from=2n to=3n
  meas tran t20r when vd=$&v20 rise=last to=$&t50r
  meas tran t80r when vd=$&v80 rise=1 from=$&t50r
  meas tran t80f when vd=$&v80 fall=last to=$&t50f
  meas tran t20f when vd=$&v20 fall=1 from=$&t50f
  if hi < -1e90 | t20r < -1e90 | t80r < -1e90 | t20f < -1e90 | t80f < -1e90
    let count = $failures + 1
    set failures = "$&count"
  end
  let swing_mvppd = (hi - lo)*1000
  let rise_ps = (t80r - t20r)*1e12
  let fall_ps = (t20f - t80f)*1e12
  let low_v = low_se
  echo "buffer = $name"
  print swing_mvppd rise_ps fall_ps low_v
  let next = $part + 1
  set part = "$&next"
end
echo "measure_failures = $failures"
rusage totcputime
.endc
.end
