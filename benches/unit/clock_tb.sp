* Clock buffer and divider testbench

.include corner.sp
.include ../../circuits/clock_buffer.sp
.include ../../circuits/divider2.sp
.param freq=8g
.param swing=0.2
.param trst=1.0n
.param tstop=4n

* supplies
vcc vcc 0 {vcc}
vccbuf vccbuf 0 {vcc}
vccdiv vccdiv 0 {vcc}
vdd vdd 0 {vdd}
vlatch vlatch 0 {vcc-0.9}

* clock source, 50 ohm back-terminated, pins terminated on chip
vsp srcp 0 sin({vcc-0.2} {swing} {freq} 0 0 0)
vsn srcn 0 sin({vcc-0.2} {swing} {freq} 0 0 180)
rsp srcp clkp 50
rsn srcn clkn 50
xrtp vcc clkp 0 rppd w=10u l=1.65u
xrtn vcc clkn 0 rppd w=10u l=1.65u
xcpp clkp 0 cparasitic c=20f
xcpn clkn 0 cparasitic c=20f

* reset from a CMOS driver
vrst rstsrc 0 pwl(0 {vdd} {trst} {vdd} {trst+20p} 0)
rrst rstsrc rst 200

* latch clock pair of the bench load
.subckt clock_pair clkp clkn vlatch gnd
xqa vlatch clkp tail gnd npn13G2 Nx=1
xqb vlatch clkn tail gnd npn13G2 Nx=1
itail tail gnd 1m
.ends clock_pair

* buffer under test with one sub-receiver's samplers as load
ibias1 vcc bias1 50u
xbuf clkp clkn ckp ckn vccbuf 0 bias1 clock_buffer
xl1 ckp ckn vlatch 0 clock_pair
xl2 ckp ckn vlatch 0 clock_pair
xl3 ckp ckn vlatch 0 clock_pair
xl4 ckp ckn vlatch 0 clock_pair
xl5 ckp ckn vlatch 0 clock_pair
xl6 ckp ckn vlatch 0 clock_pair
xcwp ckp 0 cparasitic c=3f
xcwn ckn 0 cparasitic c=3f

* divider behind its own buffer
ibias2 vcc bias2 50u
xbufdiv clkp clkn dclkp dclkn vcc 0 bias2 clock_buffer
xcdp dclkp 0 cparasitic c=3f
xcdn dclkn 0 cparasitic c=3f
ibias3 vcc bias3 50u
xdiv dclkp dclkn rst divp divn vccdiv vdd 0 bias3 divider2
xcvp divp 0 cparasitic c=5f
xcvn divn 0 cparasitic c=5f

* divider load: next clock buffer with its samplers, converter input stand-in
ibias4 vcc bias4 50u
xbufnext divp divn nckp nckn vcc 0 bias4 clock_buffer
xn1 nckp nckn vlatch 0 clock_pair
xn2 nckp nckn vlatch 0 clock_pair
xn3 nckp nckn vlatch 0 clock_pair
xn4 nckp nckn vlatch 0 clock_pair
xn5 nckp nckn vlatch 0 clock_pair
xn6 nckp nckn vlatch 0 clock_pair
xqcvp vcc divp cvp 0 npn13G2 Nx=1
xqcvn vcc divn cvn 0 npn13G2 Nx=1
icvp cvp 0 0.3m
icvn cvn 0 0.3m

.control
set wr_singlescale
set failures = 0

* divide at each input frequency, rst released at 1 ns
foreach f 8g 9.6g 2g 16g 32g
  alterparam freq=$f
  alterparam trst=1.0n
  reset
  echo "running input frequency $f"
  tran 0.5p 3n
  let period = 1/@vsp[sin][2]
  let vin = v(clkp) - v(clkn)
  let vck = v(ckp) - v(ckn)
  let vdclk = v(dclkp) - v(dclkn)
  let vdiv = v(divp) - v(divn)

  * measure the clock buffer
  let t_in = -1e99
  let t_ck = -1e99
  let t_inf = -1e99
  let t_ckf = -1e99
  meas tran ck_max max vck from=2n to=3n
  meas tran ck_min min vck from=2n to=3n
  meas tran ckp_max max v(ckp) from=2n to=3n
  meas tran ckp_min min v(ckp) from=2n to=3n
  meas tran t_in when vin=0 rise=last
  meas tran t_ck when vck=0 rise=last
  meas tran t_inf when vin=0 fall=last
  meas tran t_ckf when vck=0 fall=last
  meas tran i_buf avg i(vccbuf) from=2n to=3n
  if t_ck < -1e90
    let count = $failures + 1
    set failures = "$&count"
  end
  if t_ckf < -1e90
    let count = $failures + 1
    set failures = "$&count"
  end
  let delay_rise = t_ck - t_in
  if delay_rise < 0
    let delay_rise = delay_rise + period
  end
  let delay_fall = t_ckf - t_inf
  if delay_fall < 0
    let delay_fall = delay_fall + period
  end

  * measure the divider
  let t_rel = -1e99
  let t_first = -1e99
  let t_edge = -1e99
  let t_a = -1e99
  let t_b = -1e99
  meas tran div_max max vdiv from=2n to=3n
  meas tran div_min min vdiv from=2n to=3n
  meas tran divp_max max v(divp) from=2n to=3n
  meas tran divp_min min v(divp) from=2n to=3n
  meas tran held_max max vdiv from=0.4n to=1n
  meas tran i_div avg i(vccdiv) from=2n to=3n
  meas tran t_rel when v(rst)=0.6 fall=1
  meas tran t_first when vdiv=0 rise=1 from=1n
  meas tran t_edge when vdclk=0 fall=1 from=1n
  meas tran t_a when vdiv=0 rise=last
  let t_from = t_a - 3*period
  meas tran t_b when vdiv=0 rise=1 from=$&t_from
  if t_first < -1e90
    let count = $failures + 1
    set failures = "$&count"
  end
  if t_b < -1e90
    let count = $failures + 1
    set failures = "$&count"
  end
  if t_rel < -1e90
    let count = $failures + 1
    set failures = "$&count"
  end
  let first_edge = floor((t_first - t_edge)/period) + 1
  let clk_to_out = t_first - t_edge - (first_edge - 1)*period

  let buffer_swing_mvppd = (ck_max - ck_min)*1000
  let buffer_high_v = ckp_max
  let buffer_low_v = ckp_min
  let buffer_delay_rise_ps = delay_rise*1e12
  let buffer_delay_fall_ps = delay_fall*1e12
  let buffer_current_ma = -i_buf*1000 + 0.05
  let divider_swing_mvppd = (div_max - div_min)*1000
  let divider_high_v = divp_max
  let divider_low_v = divp_min
  let divider_period_ratio = (t_a - t_b)/period
  let divider_held_mv = held_max*1000
  let divider_first_edge = first_edge
  let divider_clk_to_out_ps = clk_to_out*1e12
  let divider_current_ma = -i_div*1000 + 0.05
  print buffer_swing_mvppd buffer_high_v buffer_low_v buffer_delay_rise_ps buffer_delay_fall_ps buffer_current_ma
  print divider_swing_mvppd divider_high_v divider_low_v divider_period_ratio divider_held_mv divider_first_edge divider_clk_to_out_ps divider_current_ma
end

* release rst at eight phases of the 8 GHz clock
alterparam freq=8g
foreach phase 0 1 2 3 4 5 6 7
  let trst_now = 1.0e-9 + $phase*125e-12/8
  alterparam trst=$&trst_now
  reset
  tran 0.5p 1.8n
  let vdclk = v(dclkp) - v(dclkn)
  let vdiv = v(divp) - v(divn)
  let t_rel = -1e99
  let t_first = -1e99
  let t_edge = -1e99
  meas tran t_rel when v(rst)=0.6 fall=1
  meas tran t_first when vdiv=0 rise=1 from=1n
  meas tran t_edge when vdclk=0 fall=1 from=$&t_rel
  if t_first < -1e90
    let count = $failures + 1
    set failures = "$&count"
  end
  let release_to_edge_ps = (t_edge - t_rel)*1e12
  let release_first_edge = floor((t_first - t_edge)/125e-12) + 1
  echo "release_phase = $phase"
  print release_to_edge_ps release_first_edge
end

echo "measure_failures = $failures"
.endc
.end
