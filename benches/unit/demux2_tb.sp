* Demultiplexer unit testbench
* Run it in a folder that holds corner.sp (benches/corner_header.sh CORNER) and
* circuits.sp (a copy of circuits/demux2.sp).

.include corner.sp
.include circuits.sp

.param delta_ps=0 t0=200p

* supplies and bias branches
vvcc vcc 0 {vcc}
vvcc8 vcc8 0 {vcc}
vvcc4 vcc4 0 {vcc}
ibias8 vcc ib8 50u
rbias8 vcc ib8 1meg
ibias4 vcc ib4 50u
rbias4 vcc ib4 1meg
ibiasl0 vcc ibl0 50u
rbiasl0 vcc ibl0 1meg
ibiasl1 vcc ibl1 50u
rbiasl1 vcc ibl1 1meg

* data patterns, 20 ps edges (pat8 at 8 Gb/s, pat4 at 4 Gb/s)
vpat8 pat8 0 pwl(
+ 0.0p 1 315.0p 1 335.0p -1 690.0p -1 710.0p 1 1190.0p 1 1210.0p -1 1440.0p -1 1460.0p 1
+ 1565.0p 1 1585.0p -1 1940.0p -1 1960.0p 1 2065.0p 1 2085.0p -1 2190.0p -1 2210.0p 1
+ 2440.0p 1 2460.0p -1 2690.0p -1 2710.0p 1 3065.0p 1 3085.0p -1 3190.0p -1 3210.0p 1
+ 3315.0p 1 3335.0p -1 3440.0p -1 3460.0p 1 3565.0p 1 3585.0p -1 3815.0p -1 3835.0p 1
+ 4440.0p 1 4460.0p -1 4565.0p -1 4585.0p 1 4690.0p 1 4710.0p -1 5190.0p -1 5210.0p 1
+ 5565.0p 1 5585.0p -1 5940.0p -1 5960.0p 1 6065.0p 1 6085.0p -1)

vpat4 pat4 0 pwl(
+ 0.0p 1 440.0p 1 460.0p -1 1190.0p -1 1210.0p 1 2190.0p 1 2210.0p -1 2690.0p -1 2710.0p 1
+ 2940.0p 1 2960.0p -1 3690.0p -1 3710.0p 1 3940.0p 1 3960.0p -1 4190.0p -1 4210.0p 1
+ 4690.0p 1 4710.0p -1 5190.0p -1 5210.0p 1 5940.0p 1 5960.0p -1 6190.0p -1 6210.0p 1
+ 6440.0p 1 6460.0p -1)

* clocks, rising crossings at the data bit centres plus delta
vck4 ck4 0 pulse(-1 1 {t0 + 62.5p - 10p + delta_ps*1e-12} 20p 20p 105p 250p)
vck2 ck2 0 pulse(-1 1 {t0 + 125p - 10p + 2e-12*delta_ps} 20p 20p 230p 500p)
vck2l ck2l 0 pulse(-1 1 {t0 + 250p} 20p 20p 230p 500p)

* bench CML-C data driver, 250 ohm loads like a latch output
.subckt benchdata pat outp outn vcc
bdp dp 0 v = vcc - 0.6 + 0.15*v(pat)
bdn dn 0 v = vcc - 0.6 - 0.15*v(pat)
rsp dp bp 50
rsn dn bn 50
xq1 outn bp e 0 npn13G2 Nx=2
xq2 outp bn e 0 npn13G2 Nx=2
itail e 0 1m
rlp vcc outp 250
rln vcc outn 250
.ends benchdata

* bench CML-F clock driver, pair and emitter followers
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

* converter stand-in, one HBT pair
.subckt benchpair inp inn vcc
xq1 c1 inp e 0 npn13G2 Nx=1
xq2 c2 inn e 0 npn13G2 Nx=1
ie e 0 0.75m
r1 vcc c1 330
r2 vcc c2 330
.ends benchpair

* 8 to 4 Gb/s cell, loaded by two 4 to 2 Gb/s cells
xdata8 pat8 in8p in8n vcc benchdata
xclk4 ck4 c4p c4n vcc benchclock
xclk2l ck2l c2lp c2ln vcc benchclock
xdut8 in8p in8n c4p c4n o80p o80n o81p o81n vcc8 0 ib8 demux2 scale=1
xload0 o80p o80n c2lp c2ln l00p l00n l01p l01n vcc 0 ibl0 demux2 scale=0.4
xload1 o81p o81n c2lp c2ln l10p l10n l11p l11n vcc 0 ibl1 demux2 scale=0.4

* 4 to 2 Gb/s cell, loaded by converter stand-ins
xdata4 pat4 in4p in4n vcc benchdata
xclk2 ck2 c2p c2n vcc benchclock
xdut4 in4p in4n c2p c2n o40p o40n o41p o41n vcc4 0 ib4 demux2 scale=0.4
xconv0 o40p o40n vcc benchpair
xconv1 o41p o41n vcc benchpair

.control
set noaskquit

* check the bias point
op
echo "operating point"
let icc8_op = -i(vvcc8)
let icc4_op = -i(vvcc4)
let vce_clock_tail = v(xdut8.xl1.et) - v(xdut8.xl1.etr)
print v(ib8) v(ib4) v(xdut8.rail) v(xdut8.nref) vce_clock_tail icc8_op icc4_op

tran 1p 6.4n
let d8 = v(in8p) - v(in8n)
let c4 = v(c4p) - v(c4n)
let o80 = v(o80p) - v(o80n)
let o81 = v(o81p) - v(o81n)
let d4 = v(in4p) - v(in4n)
let c2 = v(c2p) - v(c2n)
let o40 = v(o40p) - v(o40n)
let o41 = v(o41p) - v(o41n)
let p8 = v(pat8)
let p4 = v(pat4)
let ck4src = v(ck4)
let ck2src = v(ck2)
let icc8 = -i(vvcc8)
let icc4 = -i(vvcc4)
linearize d8 c4 o80 o81 d4 c2 o40 o41 p8 p4 ck4src ck2src icc8 icc4
meas tran icc8_avg avg icc8 from=1n to=6n
meas tran icc4_avg avg icc4 from=1n to=6n

* check the 8 to 4 Gb/s cell, out0 the bit at the falling edge, out1 at the rising edge
let nerr8 = 0
let swing8 = 1
let cq8 = 0
let j = 1
while j < 23
  let tr = 200 + 62.5 + 250 * j
  let ts = tr + 150
  if o80[ts] * p8[tr - 125] <= 0
    let nerr8 = nerr8 + 1
  end
  if o81[ts] * p8[tr] <= 0
    let nerr8 = nerr8 + 1
  end
  if abs(o80[ts]) < swing8
    let swing8 = abs(o80[ts])
  end
  if abs(o81[ts]) < swing8
    let swing8 = abs(o81[ts])
  end
  if p8[tr] * p8[tr - 250] < 0
    let tdv = (tr - 40) * 1e-12
    let cq = -1
    meas tran cq trig c4 val=0 rise=1 td=$&tdv targ o81 val=0 cross=1 td=$&tdv
    if cq <= 0 or cq > 100p
      echo "ERROR: clock to output out of range"
      let nerr8 = nerr8 + 1
    end
    if cq > cq8
      let cq8 = cq
    end
  end
  let j = j + 1
end

* check the 4 to 2 Gb/s cell
let nerr4 = 0
let swing4 = 1
let cq4 = 0
let j = 1
while j < 12
  let tr = 200 + 125 + 500 * j
  let ts = tr + 300
  if o40[ts] * p4[tr - 250] <= 0
    let nerr4 = nerr4 + 1
  end
  if o41[ts] * p4[tr] <= 0
    let nerr4 = nerr4 + 1
  end
  if abs(o40[ts]) < swing4
    let swing4 = abs(o40[ts])
  end
  if abs(o41[ts]) < swing4
    let swing4 = abs(o41[ts])
  end
  if p4[tr] * p4[tr - 500] < 0
    let tdv = (tr - 40) * 1e-12
    let cq = -1
    meas tran cq trig c2 val=0 rise=1 td=$&tdv targ o41 val=0 cross=1 td=$&tdv
    if cq <= 0 or cq > 100p
      echo "ERROR: clock to output out of range"
      let nerr4 = nerr4 + 1
    end
    if cq > cq4
      let cq4 = cq
    end
  end
  let j = j + 1
end

let current8_ma = icc8_avg * 1e3
let current4_ma = icc4_avg * 1e3
let swing8_mv = swing8 * 1e3
let swing4_mv = swing4 * 1e3
let clk_to_out8_ps = cq8 * 1e12
let clk_to_out4_ps = cq4 * 1e12
echo "errors8 = $&nerr8"
echo "errors4 = $&nerr4"
echo "current8_ma = $&current8_ma"
echo "current4_ma = $&current4_ma"
echo "swing8_mv = $&swing8_mv"
echo "swing4_mv = $&swing4_mv"
echo "clk_to_out8_ps = $&clk_to_out8_ps"
echo "clk_to_out4_ps = $&clk_to_out4_ps"
* sweep the clock phase for setup and hold, on request (ngspice -D setup_hold)
if $?setup_hold
  echo "setup and hold sweep"

* measure the driver delays at delta = 0
  meas tran data8_delay trig p8 val=0 cross=1 targ d8 val=0 cross=1
  meas tran clk4_rise_delay trig ck4src val=0 rise=2 targ c4 val=0 rise=2
  meas tran clk4_fall_delay trig ck4src val=0 fall=2 targ c4 val=0 fall=2
  meas tran data4_delay trig p4 val=0 cross=1 targ d4 val=0 cross=1
  meas tran clk2_rise_delay trig ck2src val=0 rise=2 targ c2 val=0 rise=2
  meas tran clk2_fall_delay trig ck2src val=0 fall=2 targ c2 val=0 fall=2
  set skew8r = "$&clk4_rise_delay"
  set skew8f = "$&clk4_fall_delay"
  set skew8d = "$&data8_delay"
  set skew4r = "$&clk2_rise_delay"
  set skew4f = "$&clk2_fall_delay"
  set skew4d = "$&data4_delay"
  setplot const
  let lo80 = 1000
  let hi80 = -1000
  let lo81 = 1000
  let hi81 = -1000
  let lo40 = 1000
  let hi40 = -1000
  let lo41 = 1000
  let hi41 = -1000

  foreach dl -56 -48 -40 -32 -24 -16 -8 0 8 16 24 32 40 48 56
    alterparam delta_ps = $dl
    reset
    tran 1p 3.4n
    let o80 = v(o80p) - v(o80n)
    let o81 = v(o81p) - v(o81n)
    let o40 = v(o40p) - v(o40n)
    let o41 = v(o41p) - v(o41n)
    let p8 = v(pat8)
    let p4 = v(pat4)
    linearize o80 o81 o40 o41 p8 p4

* count errors of each output
    let e80 = 0
    let e81 = 0
    let j = 1
    while j < 12
      let tr = 200 + 62.5 + 250 * j
      let ts = tr + 150 + $dl
      if o80[ts] * p8[tr - 125] <= 0
        let e80 = e80 + 1
      end
      if o81[ts] * p8[tr] <= 0
        let e81 = e81 + 1
      end
      let j = j + 1
    end
    let e40 = 0
    let e41 = 0
    let j = 1
    while j < 6
      let tr = 200 + 125 + 500 * j
      let ts = tr + 300 + 2 * $dl
      if o40[ts] * p4[tr - 250] <= 0
        let e40 = e40 + 1
      end
      if o41[ts] * p4[tr] <= 0
        let e41 = e41 + 1
      end
      let j = j + 1
    end
    echo "sweep delta_ps = $dl errors out0/out1 8G: $&e80 $&e81 4G: $&e40 $&e41"

* widen the passing window
    set pass80 = "$&e80"
    set pass81 = "$&e81"
    set pass40 = "$&e40"
    set pass41 = "$&e41"
    setplot const
    if $pass80 = 0
      if $dl < lo80
        let lo80 = $dl
      end
      if $dl > hi80
        let hi80 = $dl
      end
    end
    if $pass81 = 0
      if $dl < lo81
        let lo81 = $dl
      end
      if $dl > hi81
        let hi81 = $dl
      end
    end
    if $pass40 = 0
      if 2 * $dl < lo40
        let lo40 = 2 * $dl
      end
      if 2 * $dl > hi40
        let hi40 = 2 * $dl
      end
    end
    if $pass41 = 0
      if 2 * $dl < lo41
        let lo41 = 2 * $dl
      end
      if 2 * $dl > hi41
        let hi41 = 2 * $dl
      end
    end
  end

* convert the window to data-to-clock times at the pins
  let setup8_out1 = 62.5 + lo81 + ($skew8r - $skew8d) * 1e12
  let hold8_out1 = 62.5 - hi81 - ($skew8r - $skew8d) * 1e12
  let setup8_out0 = 62.5 + lo80 + ($skew8f - $skew8d) * 1e12
  let hold8_out0 = 62.5 - hi80 - ($skew8f - $skew8d) * 1e12
  let setup4_out1 = 125 + lo41 + ($skew4r - $skew4d) * 1e12
  let hold4_out1 = 125 - hi41 - ($skew4r - $skew4d) * 1e12
  let setup4_out0 = 125 + lo40 + ($skew4f - $skew4d) * 1e12
  let hold4_out0 = 125 - hi40 - ($skew4f - $skew4d) * 1e12
  echo "setup8_out1_ps = $&setup8_out1"
  echo "hold8_out1_ps = $&hold8_out1"
  echo "setup8_out0_ps = $&setup8_out0"
  echo "hold8_out0_ps = $&hold8_out0"
  echo "setup4_out1_ps = $&setup4_out1"
  echo "hold4_out1_ps = $&hold4_out1"
  echo "setup4_out0_ps = $&setup4_out0"
  echo "hold4_out0_ps = $&hold4_out0"
end
.endc

.end
