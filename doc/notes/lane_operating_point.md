# Lane operating point

## How the lane starts

The lane bench starts the whole transistor lane from its DC operating point, found by a plain Newton iteration (itl1 = 100, no gmin or source stepping, ngspice's transient operating point off) from starting values on every node. The clock is held with clk8p low, rst is high and every sub-diode carries its average photocurrent, so the operating point is a true DC state with every bias up and every offset loop at its null. The transient then runs from that point. The clock starts at about 0.44 ns, rst is released 0.5 ns later, and data follow from 2.5 ns.

The starting values come from three sources, all solved in the same command at the corner it is given:

1. Every leaf block solved alone in its lane context (benches/mazlib/operating.py), with an ideal 50 µA into each bias pin, rst high and code 64. These 24 small decks take about 20 s.
2. One sub-receiver's front end (TIA, PA1, PA2 and the offset loop) with the loop closed, and the bias block, solved together (benches/lane_start.sp). A block solve leaves the offset loop open and its integrator saturated, and the lane's Newton iteration produces NaN from there. The closed solve gives the loop's null directly.
3. Supply, package and stimulus nets at their drive levels.

Every npn13G2 whose base-emitter voltage in these solves is below 0.25 V is started with the instance flag `off`. Such a device does not converge from ngspice's junction starting guess, even alone with fixed terminals. In the lane these are the devices of the dividers' first latch, which rst holds cut off.

## Proof in every run

Before the first compared bit, the bench checks the state over the last nanosecond before data start, with the clock running. The run fails when any check fails.

| check | limit |
|---|---|
| current of every block's bias reference device against the same device in its block's own solve | within 2% |
| differential DC at every sampler input | within 10 mV |
| every TIA reference against its mean over the compared bits | within 5 mV |

The bench prints start_bias_error_pct, start_residual_mv and start_reference_mv.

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

The lane runs with a 2 ps largest step. KLU can't hold a nodeset on a node that only the internal terminals of rppd resistors reach (the middle of the converter's replica shift, for example), so the lane uses the default solver.

## Cost

## Other corners

The same start was run by `signoff run` at every corner. The block solves and the closed front-end solve converged at all five. The lane's own Newton iteration from those values failed at slow_hot and fast_hot, where nine HBTs of the dividers' reset latch were started off (seven or eight elsewhere), so those corners give no figure yet; the strike run at slow_hot failed the same way. At slow_cold and fast_cold the lane ran to the end (2522 and 2545 CPU s) but failed its start check: the bias branches were within 0.26% and 0.33% of the bias block's own solve, the residual within 1.22 mV, but the worst block reference current was 3.18% and 4.98% from its block's solve with 50 µA, against 2%. Finding which references move, and starting the hot corners, is the next step for the every-corner rows.
