# CML to CMOS converter

## Design

cml_to_cmos takes a CML-C pair (inp, inn) and gives a CMOS signal on out. The signal path (cml_to_cmos_path) has five parts:

1. Two one-emitter npn13G2 followers (50 µA each) drop the inputs by one VBE.
2. An input pair of one-emitter npn13G2 on a 150 µA tail switches its current between two 1.67 kΩ rppd loads, so its collectors ap and an swing 0.25 V. The loads hang from ti, which the 2.96 kΩ rppd resistor xrti holds 0.44 V below vcc at typical. A 0.2 pF MIM capacitor keeps ti still through the edges.
3. The gain stage, a one-emitter pair on a 0.45 mA tail with its bases straight on ap and an, switches its current between two 1.5 kΩ rppd loads, so its collectors swing 0.66 V at typical, more than three times the 0.2 V class minimum. A 0.85 kΩ rppd resistor xret sits between its emitters and the tail's drain.
4. A two-emitter follower on the collector cn of the gain-stage device that a high inp turns on, then a 2.5 kΩ rppd shift resistor to sh, bypassed by 400 fF of MIM for the edges. An lv NMOS sink on sh, whose gate g the replica loop drives, sets the current and so the size of the shift.
5. A chain of five plain inverters from sh to out.

The sink current comes from a replica loop that holds sh at the trip point of the chain's first inverter. Its parts are:

| part | function |
|---|---|
| xmb | sinks ibias (50 µA) in an sg13_hv_nmos diode, about 0.85 V to 1.0 V over the corners. Every hv mirror of the block copies it |
| xrr1, xrr2, xmr, xrd | 150 µA in 1.5 loads from vcc, so rl sits at the collectors' mid level. xrd brings the mirror xmr to the tail's drain voltage |
| xqr, xrs1, xrs2, xms | a one-emitter follower and twice the shift resistor at half the current, so rep sits at the mid level of sh |
| xtrip | a copy of the chain's first inverter with its input on its output, which gives the trip point on x |
| xamp, xcg | a self-biased complementary amplifier compares rep with x and drives g. The 0.1 pF MIM capacitor on g is the loop's dominant pole |

Because the pair limits, its collectors' levels do not depend on the input common mode, so the replica needs no copy of the input. The loop's amplifier has a finite gain and the chain's window is not centred on its trip point, so xrr2 is 61 mV short of half a load. That puts the running common mode near the centre of the measured windows, which lie 10 mV to 45 mV below the trip point.

| port | description |
|---|---|
| inp, inn | CML-C input, taken only by HBT bases |
| out | CMOS output, follows inp |
| vcc | 2.5 V, followers, both pairs and replica |
| vdd | 1.2 V, sinks, loop amplifier and inverters |
| ibias | 50 µA sunk in the hv NMOS diode |

The nodes you will want to probe are `xpath.sh` (the chain's input), `rep`, `x` and `g`, for example `v(xcv0.xpath.sh)`. Only sh, rep and the chain reach lv devices from the vcc side, and they stay below vdd in steady operation. The hv devices carry the follower sinks and both tails, whose drains sit between 0.6 V and 1.95 V.

The followers xqs and xqr have their bases fed from the 1.5 kΩ loads or their replica, which the project counts as a high impedance, so they must stay under 1.4 V collector to emitter. xrc (0.65 kΩ of rhigh) in the collector of xqs, and twice that in xqr's, take up part of the 0.68 V swing. From slow_cold to fast_hot the shift current nearly doubles while rhigh's drop falls by more than half, so one value holds xqs under 1.4 V at slow_cold and its collector-base junction out of saturation at fast_hot, where the 0.8 kΩ rppd resistor it replaces forward-biased it by 0.31 V.

## Safe operating area

Behind the followers, the gain stage's emitters sat two VBE below the input's high level, so its device that was off stood at two VBE collector to emitter, 1.765 V at slow_cold and 1.735 V at fast_cold. That is above the model card's vce_max of 1.6 V, and a device passes that level each time it turns off, while it still conducts.

The gain stage now takes its bases from the input pair's collectors, one VBE above its emitters. Its off side stands at the drop of xrti plus one VBE, and the collector-base junction of its on side is forward-biased by its own swing less that drop. The drop therefore has a window: at most about 0.5 V, so that VCE stays under 1.4 V at slow_cold, and at least the swing less 0.3 V, 0.43 V at slow_hot. xrti and both sets of loads are rppd, so the drop follows the swing over the corners, from 0.40 V at fast_cold to 0.49 V at slow_hot. The gain stage's bases are fed through 1.67 kΩ and 2.96 kΩ, a high impedance, so its devices are held under 1.4 V rather than 1.6 V. The input pair's bases are the followers' emitters, and its off side stands at two VBE less the drop, 1.29 V at most. The measurement library's table of base nets must list ap and an of cml_to_cmos_path as high-impedance bases, or hbt_vce stops on them. The figures below were read with them listed so.

Largest VCE of each converter HBT, in volts, from hbt_vce at each corner (the lane's block solves, schematic). The gain stage's figure is its off side's, the follower's is with cn low.

| device | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| gain stage xqa, xqb, before | 1.632 | 1.471 | 1.765 | 1.426 | 1.735 |
| gain stage xqa, xqb | 1.282 | 1.264 | 1.371 | 1.159 | 1.285 |
| input pair xqia, xqib | 1.133 | 0.898 | 1.249 | 0.939 | 1.294 |
| follower xqs, before | 1.234 | 1.238 | 1.382 | 1.046 | 1.208 |
| follower xqs | 1.271 | 1.280 | 1.364 | 1.169 | 1.258 |
| input followers xqfp, xqfn | 1.064 | 0.981 | 1.158 | 0.928 | 1.110 |
| replica follower xqr | 0.870 | 0.836 | 0.935 | 0.796 | 0.893 |

Largest forward bias of the collector-base junctions, in volts, from a DC solve of two converters held in opposite input states (inp at vcc and inn 0.25 V below, then swapped, schematic). Every base current stays positive, 4.8 pA on the gain stage's off side at slow_cold.

| device | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| gain stage, on side, before | −0.128 | 0.034 | −0.160 | −0.058 | −0.249 |
| gain stage, on side | 0.221 | 0.230 | 0.235 | 0.206 | 0.208 |
| input pair, on side | −0.083 | 0.094 | −0.116 | −0.009 | −0.213 |
| xqs with cn high, before | 0.260 | 0.245 | 0.212 | 0.315 | 0.281 |
| xqs with cn high | 0.217 | 0.181 | 0.233 | 0.174 | 0.231 |

On data a switching device passes above its DC level. At the crossing both devices share the tail, and the emitters sit lower than when one device carries it all, by up to about 60 mV with a 0.25 V input. The edges add the recharge of the emitter node. xret keeps the drain capacitance of the nine hv tail devices off the emitters. The data deck below is one converter with its output on nine clock inputs and 40 fF, each input driven from a 0.25 V step source through 190 Ω and 10 fF (30 ps edges), with a 26-bit pattern at 2 Gb/s that holds runs of up to four bits, a 2 ps largest step, and a device counted while its collector current is above 1 µA. It is a schematic figure at each corner.

| largest on data (V) | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| gain stage VCE while conducting, before | 1.695 | 1.518 | 1.840 | 1.478 | 1.813 |
| gain stage VCE while conducting | 1.374 | 1.354 | 1.486 | 1.220 | 1.368 |
| gain stage collector-base | 0.288 | 0.286 | 0.298 | 0.264 | 0.277 |
| input pair VCE while conducting | 1.199 | 0.951 | 1.324 | 0.993 | 1.369 |
| xqs VCE while conducting, before | 1.455 | 1.411 | 1.562 | 1.302 | 1.464 |
| xqs VCE while conducting | 1.466 | 1.421 | 1.576 | 1.306 | 1.477 |
| xqs collector-base, before | 0.490 | 0.452 | 0.426 | 0.534 | 0.532 |
| xqs collector-base | 0.436 | 0.328 | 0.507 | 0.304 | 0.488 |

The bench's own transient deck (converter_op's op.sp at slow_cold, demux2 as the driver, 5 ps largest step, read from 21 ns to 36 ns) gives 1.478 V for the gain stage (1.829 V before) and 1.580 V for xqs (1.560 V before). xqs thus stays under the card's 1.6 V on data but passes 1.4 V there at every corner except fast_hot, as it did before. When cn falls, xqs nearly cuts off, its collector rises towards vcc, and the shift's bypass pulls en below its settled level. Its collector is left without a decoupling capacitor, because one cost the slow_cold window (see the design failures).

## Window and duty cycle

The window is the range of the chain's input common mode over which the converter's output still toggles rail to rail within 10% of vdd and keeps its high time within 10% of the 500 ps bit. Because the gain stage is now part of the converter, the window is measured on the whole signal path, driven at its pins with the class minimum of 0.2 V single-ended, so the chain gets the swing that the gain stage makes of the weakest legal input. Copies of cml_to_cmos_path are each held at one sink gate voltage, which a DC map of the stage level against the gate chooses for 20 mV steps within ±0.32 V of the operating common mode, and the common mode of each copy is read as the time mean of its sh after 1.5 ns. Two windows are found: the data window at 2 Gb/s alternating data with the deserialiser's d input and 5 fF as load, and the clock window at 2 GHz with nine clock inputs and 40 fF. The data converters are measured against the data window and the clk2 converter against the clock window. A window that reaches the end of the sweep is reported, because its margin is then only a lower bound.

The earlier definition drove copies of the CMOS stage alone with 0.1 V a side through 2 kΩ, which would leave out the gain stage and the level shift's edges, and it had no clock window. The new one is stricter on both counts.

The duty-cycle error is |t_high − t_nominal| / 500 ps, where t_high is the mean time above vdd/2. t_nominal is 500 ps for alternating data at 2 Gb/s and 250 ps for the 2 GHz clock. The bench prints the larger of the two as duty_error_pct.

## Testbench

benches/converter_op.py runs two data converters behind demux2 (clocked at 2 GHz CML-F from a bench pair with followers, 1100 data at 4 Gb/s, so both outputs alternate at 2 Gb/s) and a clk2 converter behind a bench CML-C pair at 2 GHz. The data outputs drive a copy of deser16's d input and 50 µm of route. The clk2 output drives nine clock inputs (eight deserialisers and the word divider) and 40 fF of route. Each converter gets 50 µA with 1 MΩ in parallel. If circuits/demux2.sp is missing, bench CML pairs drive the data converters.

The supplies ramp from zero in 1 ns and the transient starts without an operating point, with every input held still until 20 ns, as the lane's reset holds its dividers. The reference currents of each converter (the replica sink, which the loop sets, and the tail, which the hv mirror sets) are read from 19 ns to 20 ns and compared with a DC solve of one converter with its inputs held. They must agree within 2%. The patterns start at 20 ns, and the running figures are taken from 30 ns to 36 ns. After 36 ns every input is held high for 3 ns and then low for 3 ns, with the demux2 clock at rest through the last third of each hold, and the swing of sh is read from the mean over 200 ps that end 100 ps before the next input edge. Each of the three outputs must toggle rail to rail (within 10% of vdd) at its own rate.

The lv stress is read from a DC solve of two converters held in opposite input states (inp at vcc and inn 0.25 V below, then swapped), each loaded by nine clock inputs. This is the settled operating point itself, so neither edge overshoot nor the slow tails of a transient hold enter it.

The transient runs with a 5 ps maximum step and KLU, and a run that stops on its step runs again with 2 ps (2 ps at every corner before the second round of CI cuts, doc/notes/ci_cost.md). At fast_hot, demux2 with its bench drivers stops at a clock edge with a 5 ps step even with no converter in the deck (see the design failures), and a 5 ps or 4 ps run of the whole deck stops 0.15 ns after the inputs start, so that corner runs with 2 ps. Its common mode is a time mean too. The window sweep has no demux2 and runs with a 5 ps maximum step, at which every copy passes or fails as with 2 ps at slow_cold and fast_hot. Its levels are time means because a plain mean of the samples moved with the step (42.0 mV of margin at slow_cold with 2 ps, 42.9 mV with 5 ps), while the time means gave 41.2 mV and 41.0 mV.

The bench prints the figures after the run in place, the reference check and the window after the sweep. Only then does it exit with an error that names any output that does not toggle or any reference that did not start, so a failing corner still gives the other figures. Run it by hand with `python3 benches/converter_op.py --corner typical --rundir build/converter/typical`. A corner takes 3 to 4 CPU minutes, about 2 for the transient and 1.5 for the window sweep, and the bench prints its CPU seconds as cpu_s.

| figure | meaning |
|---|---|
| window_margin_mv | distance of the stage's common mode from the nearer window edge, worst converter |
| window_low_mv, window_high_mv | data window edges about the first data converter |
| clock_window_low_mv, clock_window_high_mv | clock window edges about the clk2 converter |
| stage_cm_mv | lowest stage common mode of the three converters |
| stage_side_mv | smallest settled half swing of sh, in the held states |
| lv_over_vdd_mv | largest DC voltage across two terminals of any lv device in the converters and their loads, in either input state, less vdd |
| lv_shift_over_vdd_mv | the same for the lv devices on sh and rep only |
| ref_replica_ua, ref_tail_ua | DC solve of the reference currents |
| ref_start_error_pct | largest difference between a reference current after the cold start and its DC solve |
| duty_error_pct | worse of duty_data_pct and duty_clock_pct |
| vcc_ma, vdd_ma | mean supply current of one converter while running |

## Results

Schematic figures of benches/converter_op.py with demux2 as the driver, run at each corner as `python3 benches/converter_op.py --corner C --rundir build/converter/C` (5 ps largest step for the transient, 2 ps at fast_hot, and 5 ps for the sweep). Every output toggles rail to rail at every corner, and the references reach their DC solve from the cold start. The window margin meets 100 mV at typical, fast_hot and fast_cold and falls short at slow_hot and slow_cold (see the design failures).

| figure | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| window_margin_mv | 124.8 | 50.3 | 49.5 | 156.7 | 141.6 |
| data window (V) | 0.476 to 0.730 | 0.462 to 0.673 | 0.485 to 0.635 | 0.504 to 0.826 | 0.496 to 0.808 |
| clock window (V) | 0.481 to 0.739 | 0.491 to 0.644 | 0.513 to 0.628 | 0.507 to 0.831 | 0.501 to 0.814 |
| stage common mode, data and clk2 (V) | 0.603, 0.606 | 0.586, 0.593 | 0.553, 0.562 | 0.669, 0.670 | 0.656, 0.643 |
| stage_side_mv | 291.0 | 305.8 | 307.7 | 268.8 | 265.7 |
| lv_over_vdd_mv | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| lv_shift_over_vdd_mv | −0.1 | −0.2 | 0.0 | −10.3 | −0.8 |
| duty_data_pct, duty_clock_pct | 0.45, 0.79 | 1.85, 2.98 | 0.05, 0.68 | 0.86, 1.07 | 1.93, 0.63 |
| vcc_ma, vdd_ma | 1.34, 0.78 | 1.26, 0.70 | 1.19, 0.67 | 1.52, 1.00 | 1.44, 0.90 |
| replica after start, DC solve (µA) | 157.52, 157.36 | 136.46, 136.00 | 116.56, 116.38 | 210.36, 210.10 | 186.99, 186.96 |
| tail after start, DC solve (µA) | 458.21, 460.08 | 448.66, 452.98 | 444.18, 445.75 | 469.74, 472.71 | 467.55, 468.48 |
| ref_start_error_pct | 0.41 | 0.95 | 0.35 | 0.63 | 0.20 |
| CPU s (transient, sweep, whole bench) | 55, 137, 207 | 58, 146, 218 | 60, 113, 186 | 126, 136, 293 | 66, 109, 187 |

The same bench on the netlist before the input pair (same command and steps, schematic) gave these figures, which the rows above are compared with:

| figure | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| window_margin_mv | 124.4 | 46.9 | 40.5 | 155.2 | 127.5 |
| duty_error_pct | 1.40 | 3.52 | 1.65 | 1.45 | 2.22 |
| vcc_ma | 1.29 | 1.22 | 1.15 | 1.47 | 1.39 |
| ref_start_error_pct | 0.11 | 0.34 | 0.19 | 0.22 | 0.04 |

lv_over_vdd_mv is 0.0 mV because the largest DC voltage is that of a device from vdd to ground. The nearest window edge is the clock window's lower edge at typical, slow_cold and fast_cold, its upper edge at slow_hot, and the data window's upper edge at fast_hot. At typical a converter takes 4.3 mW, 0.1 mW more than before: the input pair's 150 µA less the 100 µA taken from the followers.

## Design failures

**Narrow window of a single-ended stage.** The first stage was a self-biased complementary differential amplifier followed by two inverters. Its output level moves with its input common mode, and the first inverter slices it at a fixed threshold. The output stops toggling below 0.33 V and above 0.81 V at typical, and the duty cycle leaves its 10% band at 0.45 V and 0.73 V. A fully differential first stage (two amplifiers with swapped inputs, then a third) was tried and gave a narrower window (0.55 V to 0.77 V) and 24% duty error at 2 GHz, so it was not kept.

**Operating point with demux2.** With demux2 and the converters in one deck, the operating point failed (NaN in the bench drivers, whose bases were set by B sources, and then no convergence with plain sources either). The bench ramps the supplies and starts with uic.

**Slow start of the loop.** At power-up the sinks are off and sh and rep follow the follower emitters above vdd until g has risen. The self-biased amplifier slews g at 25 mV/ns to 35 mV/ns, and 0.1 pF on g brings the start to about 8 ns. Steady operation is within vdd, but the start-up stress on the sinks' drains and the chain's input is not covered.

**Overshoot at the output.** The output inverter's fast edges kick the output about 30 mV to 80 mV beyond the rails through the gate-drain capacitance. The stress limit concerns the settled operating point, so the figure is read from a DC solve of both input states, and edge overshoot is not counted.

**First complementary stage: no clock at slow corners, no output at slow_cold.** With the complementary stage, clk2 did not toggle at slow_hot (its amplifier swung 0.14 V to 0.78 V) or slow_cold, and at slow_cold no output toggled, because the trip point (0.57 V) is close to the threshold of both lv devices at -40 °C and the stage stacks four devices on 1.14 V. A feedback resistor across the first inverter centred the amplifier and gave a clock at slow_hot but not at slow_cold. A chain of five plain inverters, with its input held at an inverter's trip point, toggled at every corner with 0.3 V a side and at the slow corners with 0.2 V a side. This led to the gain stage and the inverter chain described above.

**Start-up failure at fast_hot.** The first converter's run stopped at 5.3 ns at fast_hot ("timestep too small" after "The temperature limiting function received NaN"), naming the converter's follower xqn. The cause is not in the converter, which was only the device named when the Newton solve failed. With every converter removed from the deck, demux2 and its bench drivers stop at the same time, 5.3475 ns, naming demux2's tail xqt, and with self-heating off on every HBT they stop there at demux2's node pgate. Holding the clock still lets the run pass. With the clock started at 15 ns, after demux2's bias had settled, the run stopped 0.65 ns later, so the clock edges at fast_hot cause it and not the bias start. The run passes with a maximum step of 1 ps or 2 ps, and `method=gear` fails earlier (5.1 ns), so it is a Newton solve in demux2's latch at a clock edge that fails or not with the step history. `.option rshunt=1e9` and `reltol=0.003` had failed as well. The bench now runs with a 2 ps maximum step, which costs about twice the time points, and any deck with demux2 at fast_hot needs the same until demux2 converges with the usual step.

**Replica load current.** The first replica put 100 µA into two loads with the hv mirror's drain at about 2.2 V, while the tail's drain sits at 0.6 V to 1.2 V. Channel-length modulation made the replica current 7% high, and the stage sat 21 mV to 31 mV above the trip point. A resistor in the mirror's drain brings it to the tail's drain voltage, and the offset fell to 9 mV to 23 mV in a DC solve. In the running converters the common mode still sat above the centre of the measured windows, which moved with each change of the chain and of the bypass capacitor, so xrr2 was shortened by 57 mV in four steps, and by 4 mV more with the input pair.

**Swing lost in the shift sink.** With a 0.4 mA tail and 1.24 kΩ loads, the sink's output conductance took 0.1 V of the 0.46 V swing at sh (the lv NMOS current rose 44 µA over the 0.36 V swing at fast_hot), leaving 0.18 V a side at fast_hot and 0.19 V at typical. Longer sinks helped little (0.195 V at fast_hot with 8 µm by 1 µm), because the lv NMOS keeps a high output conductance even at 3 µm. The tail went to 0.45 mA and the loads to 1.5 kΩ, which gives 0.26 V to 0.32 V a side. The larger swing put xqs at 1.56 V collector to emitter at slow_cold, so xrc was added. A first try of xrc with the smaller swing (0.6 kΩ) forward-biased xqs's base-collector junction by 0.24 V at fast_hot, where the shift current is highest, and 0.8 kΩ gave 1.39 V at slow_cold and 0.31 V forward at fast_hot. The 0.65 kΩ rhigh resistor that replaced it is described under Safe operating area.

**Chain duty cycle at slow_cold.** With PMOS twice NMOS in every inverter, the clk2 duty error at slow_cold was 13% (high time 185 ps), because the path to a rising output, through three PMOS, took 50 ps longer than the path to a falling one. PMOS three times NMOS brought it to 1.7% at slow_cold and 2.8% to 4.5% at the other corners in a bench of one converter.

**Slow tail on the chain's input.** With 30 fF across the shift resistor, sh took 70% of each step at once and the rest with a time constant of several hundred picoseconds, and the first inverter's delay followed that tail. 100 fF cut the data duty error at ±50 mV of offset at slow_cold from 37% and 20% to 23% and 16%, and 400 fF, which passes about 95% of each step, widened the windows by a further half (see the table under the next entry). 600 fF gave no more. The remaining tail is a data-dependent shift of sh of about 5% of its swing.

**Window of the inverter chain.** This is open at the slow corners. The clock windows are 115 mV wide at slow_cold and 153 mV at slow_hot, centred 8 mV above and 25 mV below the clk2 converter's common mode, so the margin is 49.5 mV and 50.3 mV there (see Results). The figures that follow were taken before the input pair was added. The kept chain with 100 fF across the shift resistor and xrr2 25 mV short gave 83 mV at typical, 51 mV at slow_hot, 28 mV at slow_cold, 98 mV at fast_hot and 91 mV at fast_cold. With 400 fF and xrr2 40 mV short it gave 112 mV, 36 mV, 27 mV and 144 mV at the first four. The cause is the first inverter's delay, which depends steeply on how far its input swings beyond its trip point. At slow_cold the trip point (0.58 V) sits close to both lv thresholds on 1.14 V, so 100 mV of common-mode offset removes about a third of the overdrive on one edge and adds it to the other. Each change below was measured on the whole path at the class minimum input, as the data duty error at offsets from the trip point:

| chain or change | typical, −100 mV and +100 mV | slow_cold |
|---|---|---|
| 2/6, 2/6, 5/15, 10/30, 20/60, 30 fF across the shift resistor, 0.24 V a side | | −50 mV: 37%, +50 mV: 20%, clock fails at +7 mV |
| the same with 100 fF | 21%, 22% (9%, 10% at ±50 mV) | −50 mV: 23%, +50 mV: 16% |
| the same with 1.5 kΩ loads, 0.29 V a side | 14%, 17% | −40 mV: 14%, +64 mV: 14% |
| 2/6, 1/3, 3/9, 8/24, 20/60 | 7%, 16%, centred 30 mV low | −93 mV: 18%, +116 mV: 27% |
| 2/6, 0.5/1.5, 2/6, 6/18, 20/60 | 0%, 19%, centred 90 mV low | −93 mV: 4%, +116 mV: 32% |
| 2/6, 1.2/2.8, 2.6/9.4, 9/23, 18/62 | 14%, 9%, centred 30 mV high | |
| 2/6, 1.4/2.6, 2.4/9.6, 10/22, 16/64 | 20%, 3%, centred 80 mV high | |
| 2/6, 1.1/2.9, 2.8/9.2, 8.5/23.5, 19/61 (kept) | 11%, 12% | −93 mV: 23%, +116 mV: 22% |
| the same with 200 fF across the shift resistor | 7% at −109 mV, 10% at +111 mV | −85 mV: 10%, +77 mV: 12% |
| the same with 300 fF | 8% at −136 mV, 12% at +132 mV | |
| the same with 400 fF (kept) | 5% at −117 mV, 10% at +112 mV | −95 mV: 9%, +57 mV: 10%, clock 12% at −82 mV and 8% at +32 mV |
| the same with 600 fF | | −94 mV: 8%, +97 mV: 15%, clock as with 400 fF |

Two more attempts were made in a bench of the chain alone, fed from ideal sources with 30 ps edges. A pseudo-differential first stage (inverters on both sides, cross-coupled by inverters of a quarter of their size) gave 10%, 7% at typical and 22%, 13% at slow_cold with 0.25 V a side, not enough to be worth a second follower and sink. With 0.4 V a side the plain chain still gave 13% at −100 mV at slow_cold. That swing does not fit, because the sink needs about 0.25 V on sh at its low level and the trip point at slow_cold is 0.58 V. A window of ±100 mV at the slow corners needs a first stage whose delay depends far less on its overdrive than an inverter's does on 1.14 V, and that is outside a plain inverter chain.

**lv stress read at the next edge.** lv_over_vdd_mv read 0.1 mV at slow_cold, as it had with the first converter. The 200 ps read window ended on the next input edge, which reaches the converters at once through demux2, and demux2's clock kept running through the holds, so its feedthrough kicked the first inverter's output up to 0.7 mV above vdd. With the read ending 100 ps before the edge and the clock at rest, the first inverter's low output still read −0.05 mV, a tail of the hold, while a DC solve gives +0.8 µV. The stress is now read from a DC solve of both input states.

**Reference read too early.** With the patterns starting at 15 ns, the tail current after the cold start was still 1% to 1.6% low, because the 50 µA reference charges about 0.6 pF of hv gates and then settles with a time constant of about 2 ns. The inputs are now held until 20 ns, and the currents agree within 0.4%.

**DC map from zero.** The map's first operating point, with a whole converter and two path copies, failed gmin stepping with a singular matrix at typical, because from 0 V the 50 µA source sees only gmin. A nodeset of 0.95 V on the reference node starts it.

**Common resistor above the gain stage.** A resistor from vcc to the top of both loads of the single gain stage, carrying the constant tail current, lowers its off side by the same drop. The drop had to be at least 0.26 V at slow_cold and 0.23 V at fast_cold, and at most 0.27 V at slow_hot, where the on side already stood 0.03 V forward-biased and rppd drops most. No rppd value fits, and rhigh fits only within 7 mV. With rhigh carrying the tail and the follower's current (the follower's collector under the same resistor, so its VCE did not grow), 0.5 kΩ of rsil in each input follower's emitter, four-emitter pair devices and the replica given three times the drop, a trial reached 1.39 V to 1.42 V at DC, but 1.50 V to 1.52 V on data at slow_cold and fast_cold (data deck, schematic). Lowering cn also took the drop from the level shift, whose shift current at slow_cold fell from 210 µA to 119 µA, and the slower falling edge of sh narrowed the windows: two trials of it gave 54.0 mV at typical and 33.2 mV at slow_cold in converter_op, with a 66 mV data window there (schematic). Holding the shift current would have needed about 0.7 mA at fast_hot by estimate. The input pair keeps cn, the level shift and the replica as they were.

**Tail capacitance on the gain stage's emitters.** The first trial of the input pair had the tail's drain on the emitters, and the on side's collector-base peaked at 0.38 V on data at slow_cold (data deck, schematic). At each crossing the emitters dip, and the nine hv tail devices' drain capacitance recharges through the device turning on, which takes about twice its current for some 10 ps and undershoots its collector by 0.1 V to 0.2 V. xret between the emitters and the drain brought the peak to 0.30 V.

**Decoupling xqs's collector.** A 0.4 pF MIM capacitor from cs to ground held xqs at 1.44 V and its collector-base junction at 0.27 V on data at slow_cold (data deck, schematic), and 0.15 pF held it at 1.49 V. Both raised the lower edge of the slow_cold clock window from 0.513 V to 0.528 V, which gave 34.0 mV and 33.9 mV of margin there (converter_op at slow_cold, schematic), because the saturating follower had added about 35 mV to the swing of sh. Moving the loop's level up to re-centre slow_cold takes margin from slow_hot, whose clk2 converter already sits above its window's centre, so cs has no capacitor.

**Bias start with more hv gates.** With 100 µA input followers and the 150 µA input tail on the same reference, the hv gate load on the bias line grew by a fifth, and the tail current after the cold start was still 1.55% below its DC solve at slow_hot (converter_op at slow_hot, schematic). 50 µA followers bring it to 0.95%.

**Singular matrix in the fast_cold sweep.** A trial with a 200 µA input pair stopped converter_op at fast_cold on "singular matrix" in the window sweep's operating point, after "The temperature limiting function received NaN" and gmin stepping, which then completed. The netlist before the input pair shows the same NaN and gmin stepping in that operating point without the warning, and the kept netlist solved without it. The sweep's operating point from zero stays fragile.
