# MAZVOTE

MAZVOTE is a 16 GBd NRZ optical receiver slice for a space-grade module, on the IHP SG13G2 SiGe BiCMOS kit. The photodiode is split into three 67 fF sub-diodes. Each drives its own impedance-scaled sub-receiver, and the three decisions are voted after thresholding, so a particle strike that upsets one sub-receiver is outvoted. The voted even and odd streams are demultiplexed to eight 2 Gb/s CMOS lanes and deserialised into a 128-bit word at 125 MHz.

```
 sub-diode A ─ bond ─ pad/ESD ─ TIA ─ PA1 ─ PA2 ─┬─ sampler even + DAC ──► voter even ─ demux 1:2 ─ demux 1:2 ─ 4 × CML→CMOS ─ 4 × TSPC 1:16 ─┐
 sub-diode B ─ (same sub-receiver) ───────────────┤        offset loop ◄──┘                                                                   ├─► 128 b @ 125 MHz
 sub-diode C ─ (same sub-receiver) ───────────────┴─ sampler odd + DAC ───► voter odd ─ demux 1:2 ─ demux 1:2 ─ 4 × CML→CMOS ─ 4 × TSPC 1:16 ─┘
 8 GHz clock ─ clock buffers ─ samplers ─ ÷2 ─ 4 GHz ─ ÷2 ─ 2 GHz ─ demux, CML→CMOS (clk2) ─ TSPC ÷16 ─ 125 MHz word clock
```

The HBT circuits run from VCC = 2.5 V and the CMOS bias, DAC switches, converters and deserialisers from VDD = 1.2 V, each ±5%, from -40 to 125 °C. Every block is a hand-written SPICE subcircuit in circuits/, described in doc/interfaces.md.

## Results

Every figure below is a schematic figure from ngspice 45 with the kit's models, run on this machine, except the logic bench's, which come from the real-number lane model in Verilator with fixed test parameters, and the sensitivity, which the budget estimates from the model fitted to the schematic. No layout is drawn yet, so no figure comes from an extracted layout. The transistor lane starts from its DC operating point, found from the blocks' own solves, and proves its start in every run before the first compared bit (doc/notes/lane_operating_point.md). At 100 °C and above every HBT starts off, because ngspice's junction starting guess drives VBIC's self-heating into runaway there.

| quantity | figure | specification | run |
|---|---|---|---|
| transistor lane, PRBS7 at 16 GBd, 100 µApp, typical | 0 errors in 284 bits at the eight converter outputs, with the codes that the logic found on the fitted model (64 65 64 65 64 64) | error-free, at least 254 bits | signoff run, bench lane |
| transistor lane at the other corners | slow_cold: 0 errors in 283 bits, fast_cold: 0 errors in 294 bits, slow_hot: 0 errors in 283 bits, fast_hot: 0 errors in 285 bits with a 4 ps largest step; each with the logic's codes and its start check passed | error-free at every corner, extracted front end | signoff run, bench lane |
| strike run, 100 fC at four places in sub-receiver B, typical | 0 voted errors in 180 bits; 4 of 4 places upset (3, 1, 1 and 3 decisions, the TIA input drawn on a one, PA2's collector, the sampler output, the TIA input injected on a zero); longest recovery 3 UI. At slow_cold 0 voted errors in 179 bits, 4 places upset, recovery 6 UI; at slow_hot 0 voted errors in 179 bits, 4 places upset, recovery 14 UI (the injected strike) | 0 voted errors, 3 places upset (4, project row), recovery at most 10 UI at typical | signoff run, bench strike |
| sampler-input eye in the lane, typical | 262.2 mVppd, 0.93 UI | | signoff run, bench lane |
| largest HBT collector-emitter voltage in the lane's operating point | base fed from a high impedance: 1.238 V typical, 1.242 slow_hot, 1.384 slow_cold (the clk2 converter's level-shift follower), 1.317 fast_hot (PA1's input device), 1.270 fast_cold; every npn13G2: 1.900 V worst (the TIA's follower, fast_hot) | at most 1.4 V and 2.6 V (project rows) | signoff run, bench lane |
| demultiplexer sampling margins | 0.483 of the bit (first level), 0.442 (second level) at typical; 0.476 and 0.433 at slow_cold; 0.478 and 0.455 at fast_cold; 0.478 and 0.420 at slow_hot; 0.490 and 0.443 at fast_hot | at least 0.2 | signoff run, bench lane |
| clk2 setup and hold at the deserialiser clock pins | 232 and 249 ps at typical, 224 and 237 ps at slow_cold, 231 and 248 ps at fast_cold, 224 and 248 ps at slow_hot, 228 and 255 ps at fast_hot | at least 50 ps | signoff run, bench lane |
| sampler input offset, 20 mismatch samples, typical | 0.05 mV mean, 9.7 mV sigma at code 64 (−18.6 to 17.1 mV); after trim 0.40 mV mean, 1.03 mV worst; hysteresis 2.9 to 3.9 mV (each edge bisected to 200 µV) | after trim at most 6 mV | signoff run, bench offset, 20 samples |
| threshold DAC reach, low / high | 102.5 / 101.3 mV typical, 92.2 mV worst (fast_cold) | at least 80 mV | signoff run, bench dac, every corner |
| threshold DAC largest step | 1.613 mV typical, 1.807 mV worst (slow_hot), monotonic at every corner | at most 2 mV | signoff run, bench dac, every corner |
| sampler-input eye, 100 µApp | 205 mVppd, 0.89 UI slow_hot; 305 mVppd, 0.89 UI slow_cold; 267 mVppd, 0.91 UI typical (by hand); both threshold DACs real, samplers swapped as in the sub-receiver | at least 120 mVppd and 0.55 UI, extracted | signoff run, bench eye (benches/frontend.py eye, 254 bits) |
| input-referred noise, 10 MHz to 12 GHz | 0.66 µA rms slow_hot, 0.80 slow_cold, both threshold DACs real | at most 1.5 µA rms, extracted | signoff run, bench noise |
| smallest HBT tail or sink VCE in the front end, samplers and DACs | 0.316 V (a DAC unit sink, slow_cold), 0.518 V at typical, over 43 devices | at least 0.3 V | signoff run, bench afe_op, every corner |
| residual offset at the sampler inputs | 0.97 mV worst (fast_cold) | at most 10 mV | signoff run, bench afe_op, every corner |
| bias references after a start from zero | every block within 0.087% of its DC solve (worst the offset loop at typical), supplies ramped in 20 ns; the bias block's branches settle last, 161 to 251 ns | at most 2% (project row) | signoff run, bench cold_start, every corner |
| front end powered up from zero, real bias block, clock held | the residual at the sampler input stays within 10 mV from 5.47 µs at typical and 7.44 µs at slow_cold, and ends at 0.88 and 0.96 mV | at most 20 µs and 10 mV (project rows) | signoff run, bench afe_start, 21 µs |
| trim on transistors, one sub-receiver with a mismatched even sampler, typical | threshold 47.2 mV high; code 64 made 64 errors in 129 bits, the code that a search on the transistors found (34) made 0 errors in 129 bits, and a code step moved the threshold the same way as the model | untrimmed at least 1 error, trimmed 0 (project rows) | signoff run, bench trim, 4 µApp a sub-diode |
| deserialiser, one lane at 2 Gb/s | 0 errors at every corner, 258 or 259 bits each; a word-divider ring started outside its Johnson states in reset clears, and one started in 10010010 with rst low returns to the valid sequence in 1 word period at every corner | error-free, at least 256 bits, every corner; ring back within 2 word periods (project row) | signoff run, bench deser, all cases |
| converter window margin | 124.4 mV typical, 46.9 slow_hot, 40.5 slow_cold, 155.2 fast_hot, 127.5 fast_cold (open at the slow corners) | at least 100 mV | signoff run, bench converter_op |
| converter duty error, lv stress | 3.52% worst (slow_hot, clk2); 0.0 mV at every corner | at most 10%; 0 mV | signoff run, bench converter_op |
| energy | 21.6 pJ/bit at typical, both supplies, deserialisers included (see below) | at most 32 pJ/bit | signoff run, bench lane with its deserialiser run |
| model against the transistor lane, sampler-input eye at 100 µApp | 2.89% at typical (model 269.7 mVppd, lane 262.2), 3.24% at slow_cold, 4.32% at fast_cold, 10.91% at slow_hot (model 219.5, lane 197.9), 8.91% at fast_hot (model 175.1, lane 160.8) | at most 20% | signoff run, bench lane with its model fit |
| DAC codes found by the logic on the fitted model | 6 of 6 at every corner in the lane bench (64 for all six at slow_hot, 64 or 65 elsewhere) | 6 | signoff run, bench lane |
| model against a transistor sub-receiver, sampler-input eye | worst of 30 and 100 µApp: 11.1% typical, 11.4% slow_hot, 9.0% slow_cold, 10.3% fast_hot, 12.9% fast_cold | | signoff run, bench model (benches/model_fit.py, full fit) |
| sensitivity for a voted error rate of 1e-12 (model estimate) | 24.4 µApp typical, 36.2 slow_hot, 24.2 slow_cold, 25.2 fast_hot, 26.3 fast_cold, with each corner's fitted noise (0.66 to 0.88 µA rms input-referred), 0.5 ps rms jitter and the worst PRBS7 bit | at most 45 µApp (stretch) | signoff run, bench model (fit and budget) |
| logic bench on the real-number lane model | 9 cases, 0 failed checks; an offset beyond the DAC's reach ended in a flagged time-out; 0 unknown outputs after reset (Icarus) | no failed check, at least 5 cases, the time-out flagged, no unknown output | signoff run, bench logic, model with fixed test parameters |

The lane, strike, model, offset, cold-start and other sign-off figures come from `signoff run signoff/mazvote.toml` in `.ci/run` on a clean clone of 32c775c (after it this revision changes only documents), with an empty HOME and the locked limits beside it (see Cost below). At fast_hot the 5 ps run stops 1.1 ns in, as the dividers start, and the bench runs it again with a 4 ps largest step. The energy table comes from the same run's lane at typical. A transient of this length proves no low error rate: it shows 284 bits without error, and ngspice's devices are silent in a transient.

## Lane runs

The lane bench first fits the sub-receiver model at its corner in its own run folder (benches/model_fit.py --for-lane, the fit without the model bench's transistor eye check), runs the logic on that model through calibration to find the six DAC codes (benches/find_codes.py), and runs the transistor lane with those codes. It compares the lane's sampler-input eye with the fitted model's. It starts the whole transistor lane from its DC operating point and proves the start before the first compared bit (doc/notes/lane_operating_point.md): every block's bias reference within 2% of its own block solve, every bias branch within 2% of the bias block's solve, the residual at every sampler input within 10 mV, and each offset loop's integrator node, taken against its own sub-receiver's vcc, within 5 mV of the closed front-end solve. In the sign-off run at typical the references were within 0.37%, the residual was 1.04 mV and the integrators were within 0.98 mV (3.48 mV at slow_hot, the largest). It then reads the collector and emitter of every npn13G2 at the first time point, which is the operating point, and prints the largest VCE. Over the whole run it counts the conducting npn13G2 that pass a limit of the kit's model card (vce_max 1.6 V, vbe_max 1.6 V, vbc_max 5.1 V) at any time point, from ngspice's own check (warn=1, with maxwarns above devices times time points) and a readout of every device's largest voltages, which must agree, and it lists by name the devices that pass a limit only while they carry no current (doc/notes/avalanche.md, Safe operating area over the run). It solves with KLU, trap integration, a 5 ps largest step, chgtol = 1e-16 and trtol = 40, and its figures agree with a 2 ps gear run (doc/notes/lane_operating_point.md, Cost). A run that stops on its step runs again at 4 ps and then at 2 ps. Once data run, the photocurrent and the clock come from behavioural sources, which set no breakpoints; the start, and in the strike run a window around each strike, keep the PWL sources' breakpoints (doc/notes/ci_cost.md, Second round and Third round). It runs the one-lane deserialiser's power-up case for the energy only at typical, where the energy row binds, with the deserialiser bench's own 18 words. No bench reads what another bench made: the lane, the model bench, the DAC bench and the deserialiser bench each run their own fit, sweep or case, and each bench that uses the logic's Verilator model builds it in its own run folder. ngspice's rusage reports wall time on this machine, so the lane's cpu_s_per_bit (2.18 at typical in the sign-off run, 14.7 time points and 73.1 Newton iterations a bit) is wall time, and every bench's own cpu_s figure, read from the process's rusage, is the CPU measure.

| block group | energy at typical (pJ/bit) |
|---|---|
| TIA, post-amplifiers, offset loops | 4.56 |
| samplers and threshold DACs | 3.12 |
| voters | 1.51 |
| demultiplexers | 3.90 |
| clock buffers and dividers | 5.28 |
| CML-to-CMOS converters | 2.08 |
| bias | 0.40 |
| deserialisers' first stages in the lane deck | 0.02 |
| deserialisers and word divider (one-lane run, word divider counted eight times) | 0.70 |
| total from both board supplies | 21.57 |

doc/plots holds the input network's loss (channel_loss.png), the sampler-input eye of the front-end bench (eye_frontend_typical.png) and of the lane (eye_lane_typical.png), and the strike run's four places (strike_typical.png), all at typical. benches/plot_lane.py drew the last two from the sign-off run's lane and strike runs at typical (CI of 00e2a4b, whose lane and strike figures 32c775c repeats). The lane's eye traces are straight between the simulator's time points, about 15 a bit once data run. The rows still open, each with its reason and best figure, are listed in signoff/pending, which CI prints.

## Cost

`.ci/run` on a clean clone of 32c775c, with an empty HOME, took 2358 s of wall time on this machine's 8 cores and 264.9 CPU minutes (262.9 user, 2.0 system, from bash `times` at its end and `time`), unit tests and the four planted faults included. On 2 cores that is over two hours, beyond the 120 minutes in which CI must end, and the drawn front end and the logic's flow are still to be added, so ci_two_cores stays on the pending list with this figure. The benches' own cpu_s figures in that run, summed over their corners and samples:

| bench | corners or samples | CPU minutes |
|---|---|---|
| lane, with the model fit, the code search and (at typical) the deserialiser's power-up case | 5 | 103.7 |
| strike | 3 | 32.5 |
| deser, all four cases (typical copied the lane's power-up case) | 5 | 33.1 |
| offset | 20 samples | 30.2 |
| converter_op | 5 | 16.0 |
| cold_start | 5 | 10.4 |
| trim | 1 | 5.2 |
| eye, noise, afe_op | 2, 2, 5 | 3.8 |
| model (copied the lane's fit) and dac (copied the fit's sweep) | 5, 5 | 0.3 |

The largest single run was the lane at typical, 1381 CPU s with the deserialiser's power-up case. The unit tests took 135 s of wall time on eight workers (pytest-xdist). The model fit, the DAC sweep, the deserialiser's power-up case and the logic's Verilator build are each made once and kept for the other runs that ask for them (benches/mazlib/cache.py), and the lane's and the strike run's photocurrent and clock sources set breakpoints only through the start and around the strikes. The CPU sum moves with the machine's other load by a fifth or more from run to run (263.5 and 239.4 CPU minutes for two revisions before it, 323.3 before this round's cuts, which come to about 10 CPU minutes), so the figures are those of one run (doc/notes/ci_cost.md, Third round, which also records what was tried and dropped and what is left to try).

## Getting started

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11, Verilator 5, Icarus Verilog, Yosys and the sign-off command `signoff`, which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the typical transistor lane and print its results:

```
make deps lane
```

Run the tests:

```
make deps test
```

`.ci/run` installs what it uses, runs the tests and then `signoff run` on every configuration in signoff/.

| make target | what it runs |
|---|---|
| lane, strike | the transistor lane with PRBS7, and the strike run, at CORNER (default typical) |
| dac, deser, frontend | the block benches at CORNER |
| model-fit | the sub-receiver's model parameters and the model-against-transistor eye check at CORNER |
| afe-start, trim, hbt-vce | the front end's power-up from zero, the trim bench on one sub-receiver, and every HBT's VCE from the lane's block solves, at CORNER |
| offset | the sampler offset bench over 20 mismatch samples, through signoff |
| logic | the logic bench on the lane model and the logic's reset test |
| plots | the input network's loss plot |
| lane-plots | the lane's eye and the strike plot from the lane and strike runs at CORNER |
| signoff | `signoff run signoff/mazvote.toml` |
| pending | prints the open rows |

The block benches also accept three crossed corners, fast_hot_low, rc_slow_dev_fast and rc_fast_dev_slow, for design runs (for example `make dac CORNER=rc_slow_dev_fast`). Sign-off never runs them. The design note Crossed corners defines them and records the block runs at each, with the rows that they miss.

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the sub-receiver and lane levels |
| channel/ | the input network model: sub-diode and bond wire |
| benches/ | ngspice benches, the command benches and the measurement library (benches/mazlib) |
| rtl/ | the logic in SystemVerilog: PRBS checker, registers, sequencer, offset calibration, margin scan (register map in doc/registers.md) |
| model/ | the real-number lane model in SystemVerilog, run in Verilator |
| budget/ | the noise, error-rate, sensitivity and energy budget (numpy and scipy) |
| tb/ | the logic's Icarus unit benches, its reset test and the logic bench on the lane model |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | interfaces, design review, design notes and plots |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
