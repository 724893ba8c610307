* Sampler pair capturing 16 Gb/s PRBS7 at 8 GHz
* Run it in a folder that holds header.sp (benches/corner_header.sh CORNER) and
* circuits.sp (circuits/sampler.sp and circuits/threshold_dac.sp joined).

.include header.sp
.include circuits.sp

.param datapp=0.15
.param clkswing=0.25
.option method=gear

* Shunt every node with 1 Gohm, because without it the slow_hot operating
* point failed in gmin and source stepping once the input pair had cascodes
.option rshunt=1e9

* Supplies and bias
btemp temperature 0 v=temper
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibe vcc ibe 50u
rbe vcc ibe 1meg
ibo vcc ibo 50u
rbo vcc ibo 1meg
ire vcc ire 50u
rre vcc ire 1meg
iro vcc iro 50u
rro vcc iro 1meg

* Data at CML-C, 62.5 ps bits from 200 ps on, 20 ps edges
vdp0 dp0 0 {vcc}
vdn0 dn0 0 {vcc}
vdp dp dp0 pwl(0p 0 252.5p 0 272.5p -0.15 627.5p -0.15 647.5p 0 690p 0 710p -0.15 1002.5p -0.15 1022.5p 0 1127.5p 0 1147.5p -0.15 1377.5p -0.15 1397.5p 0 1440p 0 1460p -0.15 1502.5p -0.15 1522.5p 0 1565p 0 1585p -0.15 1752.5p -0.15 1772.5p 0 2002.5p 0 2022.5p -0.15 2127.5p -0.15 2147.5p 0 2190p 0 2210p -0.15 2377.5p -0.15 2397.5p 0 2440p 0 2460p -0.15 2502.5p -0.15 2522.5p 0 2627.5p 0 2647.5p -0.15)
vdn dn dn0 pwl(0p -0.15 252.5p -0.15 272.5p 0 627.5p 0 647.5p -0.15 690p -0.15 710p 0 1002.5p 0 1022.5p -0.15 1127.5p -0.15 1147.5p 0 1377.5p 0 1397.5p -0.15 1440p -0.15 1460p 0 1502.5p 0 1522.5p -0.15 1565p -0.15 1585p 0 1752.5p 0 1772.5p -0.15 2002.5p -0.15 2022.5p 0 2127.5p 0 2147.5p -0.15 2190p -0.15 2210p 0 2377.5p 0 2397.5p -0.15 2440p -0.15 2460p 0 2502.5p 0 2522.5p -0.15 2627.5p -0.15 2647.5p 0)
rdp dp dp1 50
rdn dn dn1 50

* Post-amplifier output followers
xfp vcc dp1 inp 0 npn13G2 Nx=2
xfn vcc dn1 inn 0 npn13G2 Nx=2
ifp inp 0 1m
ifn inn 0 1m

* Clock at CML-C, 50 ohm, 20 ps edges, rising at the centre of even bits
vkp0 kp0 0 {vcc}
vkn0 kn0 0 {vcc}
vkp kp kp0 pulse({-clkswing} 0 221.25p 20p 20p 42.5p 125p)
vkn kn kn0 pulse(0 {-clkswing} 221.25p 20p 20p 42.5p 125p)
rkp kp kp1 50
rkn kn kn1 50

* Clock buffer output followers
xkp vcc kp1 clkp 0 npn13G2 Nx=2
xkn vcc kn1 clkn 0 npn13G2 Nx=2
ikp clkp 0 1.5m
ikn clkn 0 1.5m

* Even sampler and odd sampler with the clock swapped
xeven inp inn clkp clkn dep den oep oen vcc 0 ibe sampler
xodd inp inn clkn clkp dop don oop oon vcc 0 ibo blodd sampler_ms
xde vdd 0 0 0 0 0 vdd dep den vcc vdd 0 ire threshold_dac
xdo vdd 0 0 0 0 0 vdd dop don vcc vdd 0 iro threshold_dac

* Voter input pairs as loads
xlep lep oep lee 0 npn13G2 Nx=1
xlen len oen lee 0 npn13G2 Nx=1
rlep vcc lep 260
rlen vcc len 260
ilee lee 0 1.5m
xlop lop oop loe 0 npn13G2 Nx=1
xlon lon oon loe 0 npn13G2 Nx=1
rlop vcc lop 260
rlon vcc lon 260
iloe loe 0 1.5m

.control
tran 0.5p 2.75n 0 1p
let clk = v(clkp) - v(clkn)
let even = v(oep) - v(oen)
let odd = v(oop) - v(oon)
compose pattern values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0

* Check both outputs halfway between their change and the next one
echo "sampler_tb: checking bits 2 to 37"
let errors = 0
let checked = 0
let margin = 1
let cycle = 1
while cycle < 19
  let check = 200p + 31.25p + (cycle + 1) * 125p + 30p
  meas tran ye find even at=$&check
  meas tran yo find odd at=$&check
  let bite = pattern[2 * cycle]
  let bito = pattern[2 * cycle + 1]
  if (ye > 0) ne (bite > 0.5)
    let errors = errors + 1
    echo "sampler_tb: even bit $&cycle wrong"
  end
  if (yo > 0) ne (bito > 0.5)
    let errors = errors + 1
    echo "sampler_tb: odd bit $&cycle wrong"
  end
  echo "sampler_tb: bits $&cycle expected $&bite $&bito, outputs $&ye $&yo"
  let margin = min(margin, abs(ye))
  let margin = min(margin, abs(yo))
  let checked = checked + 2
  let cycle = cycle + 1
end

* Time each output change from the falling clock edge
let delay_even = 0
let delay_odd = 0
let cycle = 2
while cycle < 19
  let fall = 200p + 31.25p + cycle * 125p + 62.5p
  let start = fall - 30p
  meas tran tclk when clk=0 fall=1 td=$&start
  if pattern[2 * cycle] ne pattern[2 * cycle - 2]
    meas tran tout when even=0 cross=1 td=$&tclk
    let delay_even = max(delay_even, tout - tclk)
  end
  if pattern[2 * cycle + 1] ne pattern[2 * cycle - 1]
    meas tran tout when odd=0 cross=1 td=$&tclk
    let delay_odd = max(delay_odd, tout - tclk)
  end
  let cycle = cycle + 1
end

* Estimate the aperture from the clock slew at the crossing
* The tail moves from 10% to 90% over 4.4 VT of clock difference.
meas tran tcross when clk=0 rise=4
let before = tcross - 2p
let after = tcross + 2p
meas tran clkbefore find clk at=$&before
meas tran clkafter find clk at=$&after
meas tran celsius find v(temperature) at=$&tcross
let slew = (clkafter - clkbefore) / 4p
let vt = 8.617333e-5 * (celsius + 273.15)
let aperture = 4.4 * vt / slew
print checked errors margin delay_even delay_odd slew aperture
.endc
.end
