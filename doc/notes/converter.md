# CML to CMOS converter

## Design

cml_to_cmos takes a CML-C pair (inp, inn) and gives a CMOS signal on out. Two npn13G2 followers (two emitters each, 0.25 mA an emitter) drop the inputs by one VBE, and a 2 kΩ rppd resistor under each follower drops them further to shp and shn. An lv NMOS sink under each resistor sets the current and so the size of the shift. The CMOS stage is a self-biased complementary differential amplifier on vdd (NMOS and PMOS pairs whose tails are gated by the amplifier's own bias node), followed by two inverters.

The sink current comes from a replica. ibias (50 µA) is sunk in an sg13_hv_nmos diode and mirrored into 2.5 kΩ from vcc, which puts rcm at the level of a CML-C output with 0.25 V of swing. A one-emitter follower at half current with a 4 kΩ resistor copies the shift to rep. A quarter-size copy of one half of the CMOS stage, with its input tied to its own bias node, gives the stage's trip point on x. A small self-biased amplifier compares rep with x and drives the gates of the replica sink and both main sinks, so shp and shn sit at the trip point at every corner and supply. The 0.1 pF MIM capacitor on g is the dominant pole of this loop.

| port | description |
|---|---|
| inp, inn | CML-C input, taken only by HBT bases |
| out | CMOS output, follows inp |
| vcc | 2.5 V, followers, replica and the ibias mirror |
| vdd | 1.2 V, sinks, CMOS stage and inverters |
| ibias | 50 µA sunk in the hv NMOS diode (about 1 V) |

The only nodes that reach lv devices are shp, shn and rep, and they sit near 0.62 V with 0.1 V to 0.125 V of swing, so the lv devices stay within vdd in steady operation. The level-shift nodes are `shp`, `shn` and `rep`, the loop output is `g` and the trip reference is `x`, for example `v(xcv0.shp)`.

## Window and duty cycle

The window is the range of input common mode of the CMOS stage over which its output (after the inverters) still toggles rail to rail within 10% of vdd and keeps its high time within 10% of the 500 ps bit. It is found by a sweep of copies of the stage in 20 mV steps, each driven with 0.1 V a side (the 0.2 V single-ended class minimum) of alternating data at 2 Gb/s through 2 kΩ. The margin is the distance from the stage's measured common mode to the nearer window edge.

The duty-cycle error is |t_high − t_nominal| / 500 ps, where t_high is the mean time above vdd/2. t_nominal is 500 ps for alternating data at 2 Gb/s and 250 ps for the 2 GHz clock. The bench prints the larger of the two as duty_error_pct.

## Testbench

benches/converter_op.py runs two data converters behind demux2 (clocked at 2 GHz CML-F from a bench pair with followers, 1100 data at 4 Gb/s, so both outputs alternate at 2 Gb/s) and a clk2 converter behind a bench CML-C pair at 2 GHz. The data outputs drive a copy of deser16's d input and 50 µm of route. The clk2 output drives nine clock inputs (eight deserialisers and the word divider) and 40 fF of route. Each converter gets 50 µA with 1 MΩ in parallel. If circuits/demux2.sp is missing, bench CML pairs drive the data converters.

The supplies ramp from zero in 1 ns and the transient starts without an operating point. The loop settles by about 10 ns, and the running figures are taken from 30 ns to 36 ns. After 36 ns every input is held high for 3 ns and then low for 3 ns, and the lv stress is read from the mean of each node over the last 200 ps of each state. Each of the three outputs must toggle rail to rail (within 10% of vdd) at its own rate. The bench prints the common-mode, stress and current figures after the run in place and the window after the sweep. Only then does it exit with an error that names any output that does not toggle, so a failing corner still gives the other figures. Run it by hand with `python3 benches/converter_op.py --corner typical --rundir /tmp/run`. A run takes 2 to 2.5 CPU minutes.

| figure | meaning |
|---|---|
| window_margin_mv | distance of the stage's common mode from the nearer window edge, worst converter |
| window_low_mv, window_high_mv | window edges of the data converter's stage |
| stage_cm_mv | lowest stage common mode of the three converters |
| lv_over_vdd_mv | largest settled (DC) voltage across two terminals of any lv device in the converters and their loads, in either data state, less vdd |
| lv_shift_over_vdd_mv | the same for the lv devices on shp, shn and rep only |
| duty_error_pct | worse of duty_data_pct and duty_clock_pct |
| vcc_ma, vdd_ma | mean supply current of one converter |

## Results

Schematic figures of benches/converter_op.py with demux2 as the driver. At slow_hot the clk2 output stays low (0.05 V at most), and at slow_cold none of the three outputs toggles, so those corners print no duty figures and the bench fails. At fast_hot ngspice stops at 5.3 ns, so that corner gives no figures. The window margin is below the 100 mV that the converter needs at typical and slow_hot.

| figure | typical | fast_cold | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|
| window_margin_mv | 96.7 | 165.0 | 16.2 | none | none |
| window (V) | 0.45 to 0.73 | 0.45 to 0.83 | 0.43 to 0.63 | no level passes | |
| stage_cm_mv | 604 | 615 | 599 | 592 | |
| lv_over_vdd_mv | 0.0 | 0.0 | 0.0 | 0.1 | |
| lv_shift_over_vdd_mv | -4.2 | -3.8 | -3.9 | 0.1 | |
| duty_error_pct | 9.78 (clk2) | 2.61 (clk2) | no clk2 | no output | |
| duty_data_pct | 3.52 | 2.57 | 5.70 | no output | |
| vcc_ma, vdd_ma | 1.22, 0.23 | 1.43, 0.30 | 1.07, 0.13 | 0.95, 0.03 | |

lv_over_vdd_mv is 0.0 mV at the corners where the outputs toggle, because the largest settled voltage is that of a device from vdd to ground, and 0.1 mV at slow_cold. At slow_cold the window sweep finds no passing level at all.

## Design failures

**Narrow window of a single-ended stage.** The stage's output level moves with its input common mode, and the first inverter slices it at a fixed threshold. The output stops toggling below 0.33 V and above 0.81 V at typical, and the duty cycle leaves its 10% band at 0.45 V and 0.73 V. A fully differential first stage (two amplifiers with swapped inputs, then a third) was tried and gave a narrower window (0.55 V to 0.77 V) and 24% duty error at 2 GHz, so it was not kept.

**Operating point with demux2.** With demux2 and the converters in one deck, the operating point failed (NaN in the bench drivers, whose bases were set by B sources, and then no convergence with plain sources either). The bench now ramps the supplies and starts with uic.

**Slow start of the loop.** At power-up the sinks are off and shp, shn and rep follow the follower emitters to about 1.85 V, above vdd, until g has risen. With 0.22 pF on g this lasted about 14 ns at typical and more than 20 ns at slow_hot, because the self-biased amplifier slews g at 25 mV/ns to 35 mV/ns. A larger amplifier and 0.1 pF bring it to about 8 ns at slow_hot. Steady operation is within vdd, but the start-up stress on the sinks' drains and the stage's gates is not covered.

**No clock at slow corners.** At slow_hot and slow_cold the clk2 converter does not toggle at 2 GHz. The stage's output swings only from 0.14 V to 0.78 V at slow_hot, and the inverters do not restore it into nine clock inputs and 40 fF. The data converters, which toggle at 1 GHz at most, still give full swing at slow_hot but not at slow_cold. This is open.

**Start-up failure at fast_hot.** The transient stops at 5.3 ns at fast_hot with a time step too small at the follower xqn of the second data converter. The outputs of demux2 sit at vcc until about 5.3 ns and then step down, and this step is where the run fails. `.option rshunt=1e9`, `method=gear` and `reltol=0.003` each fail at the same point (5.1 ns to 5.35 ns). This is open.

**Overshoot at the output.** The output inverter drives a light load (one small inverter and 5 fF), and its fast edges kick the output about 30 mV to 80 mV beyond the rails through the gate-drain capacitance. An earlier lv_over_vdd_mv took the transient maximum and so reported this overshoot. The stress limit concerns the settled operating point, so the figure is now read in the two held data states, and edge overshoot is not counted.

**Stage too slow for the 2 GHz clock.** In a bench of the stage alone (±0.1 V a side at its trip point through 2 kΩ, nine clock pins and 40 fF), the amplifier's output at slow_hot rises at only about 4 mV/ps and swings 0.09 V to 0.84 V, and its balanced level sits 33 mV below the trip point of the first inverter (0.547 V against 0.580 V). A wider amplifier does not help, because its own drain capacitance grows with it. A feedback resistor across the first inverter (rppd, 0.5 µm by 30 µm) centres the amplifier on that inverter's trip point, and with three more inverters (3/9, 9/12 and 12/24 µm) the clock toggles rail to rail with a duty error of +1.2% at slow_hot, -1.0% at fast_cold, -0.4% at typical and +0.4% at fast_hot. At slow_cold it still does not toggle, and smaller feedback resistors stop it at slow_hot too. This stage is not yet in cml_to_cmos.

**No output at slow_cold.** In the bench at slow_cold, lane0, lane1 and clk2 all stay at 0 V, although shp and shn swing from 0.49 V to 0.70 V about 0.596 V. In a bench of the stage alone at slow_cold, the complementary stage gives no output even with 0.4 V a side, with or without the feedback resistor. The trip point (0.57 V) is close to the threshold of both lv devices at -40 °C, and the stage stacks four devices on 1.14 V, so its current is too small.

A chain of five plain inverters (2/4, 2/4, 5/10, 10/20 and 20/40 µm), with its input held at an inverter's trip point through 2 kΩ, toggles rail to rail into nine clock pins and 40 fF at 2 GHz at every corner once it gets 0.3 V a side. Its duty error is then -1.6% to -4.4%. With 0.2 V a side it toggles at slow_cold (-0.8%) and slow_hot (-4.4%), the only corners tried. With 0.15 V or less it does not keep up at slow_cold. A tailless NMOS pair with a PMOS mirror load, followed by an inverter with a feedback resistor, toggles at slow_cold with 0.1 V a side when its input sits 0.1 V to 0.2 V above an inverter's trip point, but its duty error is -10% to -13%. The fix these results point to is a gain of about two ahead of the CMOS stage. A pair driven straight from inp and inn cannot give it, because its bases sit near vcc and larger swing would saturate it. One way is an npn13G2 pair with rppd loads on the follower outputs, whose collectors feed the level shift through a second pair of followers. The bias loop then needs a replica of the pair's load drop, and the CMOS stage becomes the plain inverter chain with an inverter as its trip replica. It should get at least 0.2 V a side. This has not been built.
