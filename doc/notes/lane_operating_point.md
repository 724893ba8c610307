# Lane operating point

## How the lane starts

The lane bench starts the whole transistor lane from its DC operating point, found by a Newton iteration (itl1 = 100, no source stepping, ngspice's transient operating point off) from starting values on every node. Below 100 °C it is a plain iteration with no gmin stepping either. The clock is held with clk8p low, rst is high and every sub-diode carries its average photocurrent, so the operating point is a true DC state with every bias up and every offset loop at its null. The transient then runs from that point. The clock starts at about 0.44 ns, rst is released 0.5 ns later, and data follow from 2.5 ns.

The starting values come from three sources, all solved in the same command at the corner it is given:

1. Every leaf block solved alone in its lane context (benches/mazlib/operating.py), with an ideal 50 µA into each bias pin, rst high and code 64. These 24 small decks take about 20 s.
2. One sub-receiver's front end (TIA, PA1, PA2 and the offset loop) with the loop closed, and the bias block, solved together (benches/lane_start.sp). A block solve leaves the offset loop open and its integrator saturated, and the lane's Newton iteration produces NaN from there. The closed solve gives the loop's null directly.
3. Supply, package and stimulus nets at their drive levels.

The nets that only the end terminals of kit resistors reach get no starting value. In the lane these are rr and rm in the replica of each of the nine converters, 18 nets. ngspice solves the lane with KLU, and the compiled r3_cmc model of rppd gives such a net no diagonal matrix entry, which KLU can't add for a nodeset. The first iteration sets each of them from its neighbours through the two resistors.

A block solve that leaves a latch balanced (its outputs within 50 mV) is solved again from a decided state of that latch, because the transient would resolve it after the start and upset the start check.

Below 100 °C, every npn13G2 whose base-emitter voltage in these solves is below 0.25 V is started with the instance flag `off`. Such a device does not converge from ngspice's junction starting guess, even alone with fixed terminals. In the lane these are the devices of the dividers' latches, which rst holds cut off.

From 100 °C up (slow_hot, fast_hot and fast_hot_low) the start differs in three ways, because ngspice's junction starting guess fails there for every HBT (see Hot corners below):

1. Every npn13G2 starts `off`, in the block solves and in the lane.
2. gmin stepping may follow the plain iteration (`optran 1 1 0 0 10u 0` in place of `optran 1 0 0 0 10u 0`). Both are written with the starting values into lane_start_control.sp.
3. Every latch that its block's solve leaves decided is held at its solved levels by `.ic` during the operating point and released when the transient starts. Without the holds, gmin stepping ends with the held latches at their balanced point.

## Proof in every run

Before the first compared bit, the bench checks the state of the running lane. The block references are read over 0.25 ns ending 50 ps before the clock starts, because a clocked block's reference moves with its switching, and the rest over the last nanosecond before data start. The run fails when any check fails, before any bit is compared.

| check | limit | figure |
|---|---|---|
| current of every block's bias reference device against the same device in its block's own solve | within 2% | start_reference_error_pct |
| current of every bias branch against the bias block's own solve | within 2% | start_branch_error_pct |
| differential DC at every sampler input | within 10 mV | start_residual_mv |
| every offset loop's integrator against its own sub-receiver's vcc, v(xlane.xsrX.xofs.x) − v(vcc_afe_X), against v(xofs.x) − v(vcc) in the closed front-end solve | within 5 mV | start_integrator_mv |

The integrator check replaces an earlier one that compared each TIA reference with its own mean over the compared bits. The offset loop's integrator slews at about 0.2 V/µs, so it moves the reference by at most about 1 mV before data, and that check could not fail. The integrator itself is the loop's slow state. It follows vcc one to one, and the lane's 130 mA through the package puts each on-chip vcc below the board's, at which the front-end solve is made. Against ground a good start would therefore read 6 to 11 mV off, so both sides are taken against their own vcc. A lane started cold (tests/faults/lane_cold_start.patch, run by tests/test_lane_start.py) fails this check.

## HBT collector-emitter voltages

Every run, PRBS or strike, prints the largest collector-emitter voltage of the npn13G2 devices whose base a high impedance feeds (hbt_open_base_vce_max_v, against BVCEO of 1.4 V) and of every conducting npn13G2 (hbt_vce_max_v, against vce_max = 1.6 V of the kit's npn13G2 model card), with the worst device's path on stderr. The voltages are the lane's own operating point, the transient's first point. The device list and the open-base rule come from benches/mazlib/hbt.py, which the block-solve design run benches/hbt_vce.py also uses.

At typical the lane's 691 npn13G2 gave 1.238 V for the open-base devices (the clk2 converter's xlane.xcvk.xpath.xqs) and 1.692 V for all (the TIA's xlane.xsra.xtia.xq2). These are figures from benches/lane.py on the schematic.

The deck saves every collector and emitter net, 859 of them at present, and prints each at index 0 after the run (lane_readout.sp, written by the bench). lane.dat holds only the vectors that the bench reads, written by name.

## Methods tried

Each method below was run on the lane deck at typical, from the three sub-diodes to the eight converter outputs and clk2, loaded by the deserialisers' first stages. CPU seconds are ngspice's own analysis time. Each run used one thread.

### DC operating point with per-block starting values

| attempt | what was set | CPU s | iterations | result |
|---|---|---|---|---|
| 1 | plain op, static stimulus, itl1 = 100, then 10 gmin steps, then 10 source steps | 19.4 | 404 | NaN in VBIC's self-heating in the first Newton iteration; gmin stepping failed at 1e-2, source stepping at 0% |
| 1b | the same, each stepping method alone from a clean start | 13.8 | 323 | gmin stepping reached 1e-3, NaN at 1e-4; source stepping failed at 0% |
| 2 | 97 nodesets on the bias network from a solve of the bias block with its loads | 91.5 | 429 | NaN in the plain iteration; gmin failed at 1e-4; source stepping failed at 0% |
| 3 | 3137 nodesets from 22 leaf-block solves, gmin in half decades, then source stepping | 867, then stopped at 889 | 339 | plain iteration did not converge in 101 iterations; gmin NaN at 3.2e-4; source stepping stopped unfinished |
| 4a | bias nodesets with ngspice's default stepping, 100 iterations a step | 814 | 3213 | gmin stepping stalled near 1e-4 |
| 4 | nodesets on every node from a lane solve with the offset loops held open at their null (found by four solves stepping the loop current), eight cut-off HBTs started off, itl1 = 100, no stepping | 59 | 13 | converged; residual -0.90 mV, every bias branch 50.17 µA, every held latch decided |

Attempt 4 is the method the bench now uses, with the closed front-end solve in place of the open-loop null search. A nodeset costs about 3.8 ms an iteration while ngspice holds it, so 3300 nodesets make one iteration take seconds. A current-fed node left without a nodeset went to 52 V.

### ngspice's transient operating point

ngspice 45 ignores a `.optran` line without a message, so each attempt set the method with the `optran` command. The clock was held, rst high, and the photocurrent at its average.

| attempt | solver | optran settings | CPU s | iterations | result |
|---|---|---|---|---|---|
| a1 | KLU | 0 0 0 10n 10u 100n | 5.9 | 15 | singular matrix at an rppd node of a clock buffer, then VBIC NaN at the TIA's bias reference |
| a2 | Sparse, iref and photocurrent as controlled sources | 0 0 0 10n 10u 100n | 59 | 1212 | VBIC NaN at the TIA's bias reference |
| a3 | KLU, no ramp | 0 0 0 2n 10u 0 | 38 | 1537 | time step too small at the clk2 converter's follower |
| a4 | KLU, trtol = 1 | 0 0 0 1n 8u 0 | 68 | 2899 | the same |

Short decks showed why. With a ramp, independent current sources end the optran far below their value (1 mA ends at 0.49 µA with a 100 ns ramp). Time-dependent sources keep their t = 0 value during the optran, so the supplies can't be ramped by a PWL. The optran returns its last time point, not a DC solution. And from cold, each offset loop's integrator slews at 0.21 V/µs, so the residual at the sampler is within 10 mV only after about 5.5 µs.

### Staged transient from zero

The supplies were ramped from zero with `uic`, the clock held and the photocurrent at its average.

| run | what was set | CPU s | result |
|---|---|---|---|
| power-up, nothing held | 5 ns supply ramp, rst high throughout, 400 ns | 288 | ran to the end; bias branches up after about 150 ns (1 pF gate lines charged by 50 µA, and about 7 pF of mirror gates in each clock buffer and divider); residual still -132 mV at 400 ns, because the loops need microseconds |
| `.ic` on the slow nodes | loop integrators, filters, TIA references and bias lines given their solved values at t = 0 | 3 | failed at the first time point: with the supplies at zero the set nodes forward-biased junctions (PA1's input at 1.6 V) |
| slow nodes held | bench sources behind switches held the slow nodes and every bias pin at their solved levels during a 5 ns ramp and released them at 8 ns | 145 | failed at 12.16 ns ("timestep too small" at the clk2 converter's follower, after a NaN in VBIC's self-heating) as the second divider started; the same with KLU or Sparse, gear or trap, itl4 = 200, and with self-heating off on every HBT; 20 ns of ramp failed the same way at 20 ns |

The stop was a step-size failure, not a circuit fault. The largest step was 20 ps. On the step that landed on the first divider's first fast edge (25 V/ns to 32 V/ns), the first Newton solve put that divider's outputs tens of volts off (+39.8 V and -32.5 V), the HBTs' self-heating nodes swung by hundreds of kelvin, VBIC returned NaN, and every smaller retry failed from the same iterate. With a 5 ps largest step, or with chgtol = 1e-16 in place of the default 1e-14, the same deck ran past the stop. No node left the supply range by more than 0.5 V at any accepted time point.

### Largest time step on the DC-started lane

The DC start removed the holds but not the step-size failure. With a 20 ps largest step the run stopped 34 ps after the clock started, and with 5 ps it stopped at 4.67 ns, in each case at the clk2 converter's follower after a NaN in VBIC's self-heating.

| run (typical, 96 bits) | CPU s | result |
|---|---|---|
| 5 ps, KLU, 336 bits | 343 | stopped at 4.67 ns |
| 5 ps, Sparse | 585 | stopped at 4.67 ns |
| 5 ps, maxord = 1 | 184 | stopped at 1.16 ns |
| 5 ps, reltol = 1e-4 | 500 | ran to the end, 60 time points a bit |
| 2 ps | 442 | ran to the end, 56 time points a bit |
| 5 ps, chgtol = 1e-16 | 476 | ran to the end, 69 time points and 244 iterations a bit, 1259 of 6605 points rejected |
| 2 ps, minbreak = 2 ps | 677 | 45 time points but 338 iterations a bit; passed the stop time and stopped with a negative step |
| 2 ps, trap | 416 | ran to the end, 56 time points and 197 iterations a bit; one bit error |
| 5 ps, chgtol = 1e-16, trtol = 20 | 321 | ran to the end, 44 time points and 166 iterations a bit |
| 5 ps, chgtol = 1e-16, trtol = 20, trap | 262 | ran to the end, 38 time points and 147 iterations a bit |
| 5 ps, chgtol = 1e-16, trtol = 40, trap | 273 | ran to the end, 31 time points and 125 iterations a bit |
| 4 ps, chgtol = 1e-16, trtol = 40, trap | 357 | ran to the end, 36 time points and 138 iterations a bit |
| 10 ps, chgtol = 1e-16, trtol = 40, trap | 85 | stopped at 1.17 ns, at the clk2 converter's follower |

The rows from 5 ps with chgtol = 1e-16 on were run with the default solver, before the demultiplexers' clock phases were changed. With chgtol = 1e-16 the truncation error of the small device charges sets the step at the fast edges, and no step of the 5 ps run reached 5 ps. Raising trtol and using trap then lengthen the steps between edges.

The lane runs with a 5 ps largest step, trap, chgtol = 1e-16 and trtol = 40. Against the 2 ps gear run its figures agreed as below.

| figure | 2 ps, gear | 5 ps, trap, chgtol = 1e-16, trtol = 40 |
|---|---|---|
| eye height, mVppd | 264.2 | 264.2 |
| eye width, UI | 0.935 | 0.936 |
| bit errors | 0 of 54 | 0 of 54 |
| energy, pJ a bit | 20.918 | 20.918 |
| demux1 and demux2 margins, ps | 1.1, 10.4 | 1.5, 11.0 |
| clk2 setup and hold, ps | 229.2, 251.5 | 229.1, 251.5 |

A 96-bit run stops at the lane compare, because its 72 captured bits are fewer than the 79-bit latency search needs, so these figures were read from each run's waveforms with a 63-bit search. CPU seconds varied with the machine's load from 18.6 to 26.9 ms an iteration, so the iteration count is the steadier measure of cost. With the earlier clock phases the first demultiplexer level sampled the voter outputs within 1 to 2 ps of their transitions, and runs a few tenths of a picosecond apart could decide those bits differently: the 2 ps trap run gave its bit error that way.

### KLU in place of the default solver

With `.options klu` and every nodeset as before, the operating point stopped before its first iteration with "The needed element doesn't exist in the matrix, but KLU mode cannot create a new element. Please specify an existing element for .nodeset", then "doAnalyses: out of memory". The message names no node. A search over the 3458 nodesets, solving groups of them alone, found the 18 replica nets rr and rm of the nine converters. Two rppd in series with a nodeset on their middle fail the same way in a deck of their own, and pass with a 1e-18 F capacitor on that node, which adds the diagonal entry. The lane leaves those 18 nodesets out instead, so its netlist is unchanged.

| run (typical) | solver | CPU s | time points | iterations | result |
|---|---|---|---|---|---|
| operating point alone, every nodeset | KLU | 0.1 | | 0 | stopped: no matrix element for a nodeset |
| operating point alone, every nodeset | Sparse | 12.5 | | 16 | converged |
| operating point alone, 18 nodesets left out | KLU | 7.3 | | 15 | converged; all 11071 node voltages within 0.5 µV of Sparse's |
| lane, 96 bits | Sparse | 415 | 5401 | 19062 | ran to the end, start check passed |
| lane, 96 bits, 18 nodesets left out | KLU | 300 | 5401 | 19062 | the same time points; every saved node voltage within 1.4 µV of Sparse's |
| lane, 336 bits | Sparse | 1119 | 15262 | 54623 | ran to the end, start check passed, no bit errors in 294 |
| lane, 336 bits, 18 nodesets left out | KLU | 823 | 15262 | 54623 | the same time points; every figure the bench prints the same as Sparse's |

CPU seconds are ngspice's transient analysis time, or its total analysis time for an operating point alone. KLU takes the same time points and Newton iterations as Sparse; it saves time in the matrix factorisation.

## Cost

The lane uses KLU with trap integration, a 5 ps largest step, chgtol = 1e-16 and trtol = 40. At typical over 336 bits, with the present clock phases, it costs 1.88 CPU s a bit, with 26 time points and 106 Newton iterations a bit, and 2.61 CPU s a bit with KLU, gear and a 2 ps step. Both runs gave 0 errors in 284 bits, an eye of 263.9 mVppd and 0.935 UI, and 21.531 pJ a bit. The strike run took 330 CPU s for its 192 bits with the present settings and 651 CPU s with gear and a 2 ps step, with the same upsets and no voted error in either.

With the earlier clock phases and gear at 2 ps, KLU cost 2.45 CPU s a bit over 336 bits against 3.33 with the default solver, with the same time points and iterations. Every figure the bench prints agreed between the two solvers to the digits printed.

| figure | Sparse | KLU |
|---|---|---|
| cpu_s_per_bit | 3.33 | 2.45 |
| points_per_bit | 45.4 | 45.4 |
| iterations_per_bit | 162.6 | 162.6 |
| bit_errors (of 294) | 0 | 0 |
| eye_height_mvppd | 263.7 | 263.7 |
| eye_width_ui | 0.934 | 0.934 |
| energy_pj_per_bit | 21.579 | 21.579 |

A 96-bit run costs more a bit (3.13 CPU s with KLU, 4.32 with Sparse), because the start takes a larger share of it. It is also too short for the bench's bit comparison: its 9 clk2 edges give 72 bits against a latency search of 79 bits, so the bench stops after the start check.

### Cost of the bench

Besides its own transient, the lane bench runs the sub-receiver model fit (benches/model_fit.py), the logic's code search on the fitted model (benches/find_codes.py) and, for the energy, the deserialiser bench's power-up case. Three rules keep that work to what the lane reads:

- The deserialiser run books only the deserialisers' energy, and the energy row binds at typical only, so the bench runs it at typical alone and prints no energy figures at the other corners. It asks for the power-up case alone (`--case power_up`), because the deserialiser bench runs all its cases unless told otherwise. It asked for 5 words until the kept results below; it now asks for the deserialiser bench's own 18, so that one run of the case serves both benches at typical.
- The fit runs with `--for-lane`. Its two transistor eye decks stop one step after their operating point, which gives the offsets the model needs, and the lane compares the model's eye with its own three sub-receivers' eyes. model_params.txt is the same as from a full fit.
- Every step is the lane's own run in its own folder: the fit, the code search with its own Verilator build, and at typical the deserialiser's power-up case. For two rounds these steps were kept under build/cache and copied by the second bench that asked for the same inputs. That was removed, because a bench's figure must come from its own run in whatever order and copy the sign-off runs it (design review D6, doc/notes/ci_cost.md).
- The bench prints its own CPU seconds with its children's (cpu_s), as the model bench now does too.

These are user plus system CPU seconds of each command with its children, measured at typical by hand while other benches shared the machine (load 7 to 10 on 8 cores). Each is one run, on the schematic.

| run | CPU s |
|---|---|
| model fit, full | 286 |
| model fit, `--for-lane`, the same model_params.txt | 178 |
| deserialiser bench, every case, 5 words | 517 |
| deserialiser bench, power-up case, 5 words | 143 |
| lane bench at typical, before these rules, full fit | 1193 |
| lane bench at typical, with them | 1198 |
| strike run before the fourth strike, 192 bits | 544 |
| strike run with four strikes, 232 bits | 646 |

The two lane runs took the same time points and iterations a bit (26.3, and 105.8 against 105.5), and their totals differ by less than the spread that the machine's load gives the cost of an iteration. The fit's saving of 108 CPU s shows in the fit's own runs. At the other corners the bench also leaves out the deserialiser run, 143 CPU s at typical.

The HBT readout saves 859 nets for the whole run and prints them once. The strike run before and after it took the same 33.5 time points and 125 to 126 iterations a bit, and 2.83 and 2.79 CPU s a bit in all, so the readout adds no measurable cost. lane.dat holds only the bench's own vectors. Note that ngspice's own transient time, which cpu_s_per_bit reports, came out above the CPU time of the whole command on the loaded machine (761 s against 637 s for a strike run), so under load it is not a CPU figure. Use cpu_s for cost.

## Other corners

An earlier run of the same start by `signoff run` at every corner, with the first divider reset, converged in every block solve and in the closed front-end solve. The lane's own Newton iteration failed at slow_hot and fast_hot, and at slow_cold and fast_cold the lane ran to the end but failed its start check, with the worst block reference current 3.18% and 4.98% from its block's solve.

Both dividers' latches are now cleared by rst (doc/notes/clocking.md, Design failures met). With that reset, KLU and the 5 ps trap settings, these runs of `benches/lane.py --bits 130` were made:

| corner | start | result |
|---|---|---|
| slow_cold | block references 0.26%, bias branches 0.26%, residual 1.35 mV, TIA reference 0.01 mV | 0 errors in 75 bits, 2.07 CPU s a bit |
| fast_cold | before the latch re-solve: block references 2.83% (threshold DACs), start check failed. With it: block references 0.32%, bias branches 0.33%, residual 1.23 mV, TIA reference 0.02 mV | 0 errors in 86 bits, 2.10 CPU s a bit |

At fast_cold the first run failed its start check: the threshold DACs' references were 2.87% below their own solves and the converters' 1.8% above. The block solve of the first-level demultiplexer had put its held latches at their balanced point (m0, s0 and out0 all at 2.510 V, with vcc at 2.625 V), although its starting values held each latch in one state, and the lane's DC solve kept that point. In the transient the latches resolved within 0.07 ns and four lanes switched at 0.24 ns. That step rang the package and decoupling of vdd (about ±15 mV near 1 GHz), and the DAC references, whose switches are on vdd, swung between 46 and 51 µA inside the static window. Holding the clock 1 ns longer (static window ending 1.39 ns into the run) did not help: the DAC references were still 2.87% low, because the ringing decays over several nanoseconds. The demultiplexer's block solve had failed its direct iteration and ended by gmin stepping, which leaves a symmetric latch balanced. A block solve whose latch pair comes out within 50 mV is now solved again, with every node started from the first solution and each balanced pair started decided. The direct iteration then converges to the decided state (at fast_cold m0 at 2.625 and 2.396 V), and the lane passed its start check there.

The block solves accept an operating point that ngspice reaches by a stepping method after a singular first iteration, because they only give starting values, which the lane's own iteration and start check then prove.

## Hot corners

At slow_hot and fast_hot the lane's Newton iteration never left ngspice's first phase, in which the nodesets are enforced: after 100 iterations every named node sat at its nodeset, yet the iteration had not converged. `show q` after the failure found 441 HBTs at slow_hot and 254 at fast_hot in one state, with internal junction voltages near −1.28 V and +0.38 V (or +0.28 V and −1.38 V) and a dissipation of hundreds of watts, while their terminals were held at their solved levels. At typical, the same listing showed no such device. The typical lane deck moved to 125 °C stalled the same way.

The cause is VBIC's junction starting guess in ngspice. A device that is not `off` starts with its base-emitter junction at the critical voltage, computed from the model's nominal saturation current at the device temperature. For npn13G2 that is about 0.97 V at 27 °C and 1.29 V at 125 °C, where the saturation current is far higher, so the first iterations put a huge current through the device and its self-heating node runs away faster than the temperature limiting can follow. One npn13G2 with Nx = 10 and fixed terminals (1.25 V collector, 0.79 V base, 55 Ω emitter resistor, slow_hot libraries) shows it:

| ambient | start | iterations | result |
|---|---|---|---|
| 27 °C | junction guess | 9 | converged |
| 60 °C | junction guess | 8 | converged |
| 80 °C | junction guess | 13 | converged |
| 100 °C, 110 °C, 120 °C, 125 °C | junction guess | 101 | no convergence (NaN in the temperature limiting from 110 °C) |
| 125 °C | junction guess, nodesets at the solution | 101 | no convergence |
| 125 °C | junction guess, selft = 0 | 12 | converged |
| 125 °C | `off` | 9 | converged |
| 125 °C | `off`, nodesets at the solution | 6 | converged |

tests/test_operating.py keeps this case as a test. selft = 0 removes a real effect, so the lane starts its HBTs `off` instead. These starts were tried on the lane deck at the hot corners (operating point alone, one thread, nodesets from the block solves):

| attempt | corner | CPU s | iterations | result |
|---|---|---|---|---|
| cut-off HBTs off (the start below 100 °C) | slow_hot, fast_hot | 86 to 97 | 101 | no convergence, nodes held at their nodesets |
| the same with ngspice's default gmin, source stepping and transient operating point | slow_hot | 97 | 555 | NaN in VBIC's self-heating, then "timestep too small" in the transient operating point |
| selft = 0 on every HBT, default stepping | slow_hot | 94 | 651 | NaN node voltages |
| 659 HBTs off | slow_hot | 107 | 101 | no convergence, only the 30 demux2 tails still in the runaway state |
| all 689 HBTs off | fast_hot | 8.9 | 14 | converged |
| all 689 HBTs off | slow_hot, typical | | | NaN |
| the HBTs that conduct off, the cut-off ones from the junction guess | slow_hot | | | NaN |
| all 689 HBTs off, then gmin stepping | slow_hot | 57 | 2549 | dynamic gmin stepping failed, true gmin stepping completed |

The 659-device attempt missed 30 HBTs because the netlist reader split demux2's tail line at the spaces inside `Nx={max(1, floor(6*scale + 0.5))}` and took the device for another cell. Those 30 tails were then the only devices left in the runaway state. The reader now keeps a braced or quoted expression whole.

The block solves had the same trouble at the hot corners. They reached their operating point by gmin stepping from the junction guess, which leaves a symmetric latch balanced, and the re-solve from a decided state took the same path. At fast_hot the even samplers' output latches, the voters and the demultiplexers started balanced (ea_p and ea_n within 0.1 mV), the lane resolved them 0.15 ns into the run, and the converters' references rose 1.6% and the DACs' fell 1.4%, so the start check failed with 2.07%. With every HBT of a block started off, the re-solve decides the latches. The lane's own gmin stepping at slow_hot then still ended with them balanced (the data converters' references 1.5% to 1.7% off, start check 1.98%), which the `.ic` holds remove (0.29%).

At fast_hot the transient then stopped 1.109 ns into the run with a 5 ps largest step ("timestep too small" at the clk2 converter's follower xqs, as the dividers start after rst), the same failure the converter bench meets at fast_hot (doc/notes/converter.md). A run that stops with a step-size failure now runs again with a 2 ps largest step, and the bench prints the step it used (max_step_ps). Since the second round of CI cuts it tries 4 ps before 2 ps, which passes at fast_hot (doc/notes/ci_cost.md).

| corner | run | start | result |
|---|---|---|---|
| slow_hot | 5 ps, holds | block references 0.29%, bias branches 0.36%, residual 0.55 mV, TIA reference 0.11 mV | 0 errors in 75 bits, eye 207.4 mVppd, 1.36 CPU s a bit |
| fast_hot | 2 ps, no holds (plain iteration converged) | block references 0.46%, bias branches 0.44%, residual 1.20 mV, TIA reference 0.13 mV | 0 errors in 85 bits, eye 163.8 mVppd, 2.28 CPU s a bit |

These were `benches/lane.py --bits 130 --code 64` runs outside signoff, on the schematic. The sign-off run's figures at every corner are in the README.
