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
| transistor lane, PRBS7 at 16 GBd, 100 µApp, typical | 0 errors in 292 bits at the eight converter outputs, with the codes that the logic found on the fitted model (64 65 64 65 64 65), with a 4 ps largest step after the 5 ps run stopped | error-free, at least 254 bits | signoff run, bench lane |
| transistor lane at the other corners | slow_cold: 0 errors in 290 bits, fast_cold: 0 errors in 286 bits, slow_hot: 0 errors in 290 bits with a 2 ps largest step, fast_hot: 0 errors in 293 bits with a 4 ps largest step; each with the logic's codes and its start check passed | error-free at every corner, extracted front end | signoff run, bench lane |
| strike run, 100 fC at four places in sub-receiver B, typical | 0 voted errors in 188 bits; 4 of 4 places upset (3, 1, 1 and 3 decisions, the TIA input drawn on a one, PA2's collector, the sampler output, the TIA input injected on a zero); longest recovery 3 UI. At slow_cold 0 voted errors in 187 bits, 4 places upset, recovery 6 UI; at slow_hot 0 voted errors in 186 bits, 4 places upset, recovery 14 UI (the injected strike) | 0 voted errors, 3 places upset (4, project row), recovery at most 10 UI at typical | signoff run, bench strike |
| sampler-input eye in the lane, typical | 261.4 mVppd, 0.92 UI | | signoff run, bench lane |
| largest HBT collector-emitter voltage in the lane's operating point | base fed from a high impedance: 1.284 V typical, 1.283 slow_hot, 1.372 slow_cold (the converters' gain stage), 1.317 fast_hot (PA1's input device), 1.286 fast_cold; every conducting npn13G2: 1.379 V worst (PA2's input device, fast_cold) | at most 1.4 V, and the model card's vce_max of 1.6 V (project rows) | signoff run, bench lane |
| conducting npn13G2 past the model card's vce_max, vbe_max or vbc_max at any time of the run | 0 at every corner in the lane (nearest 1.568 V, the clk2 converter's level-shift follower at slow_cold), 0 in the front-end operating point at every corner and in the eye runs at both slow corners; the dividers' clearing devices, which carry no current once rst falls, are listed at up to 1.91 V | 0 devices (project rows) | signoff run, benches lane, afe_op and eye |
| demultiplexer sampling margins | 0.485 of the bit (first level), 0.441 (second level) at typical; 0.477 and 0.433 at slow_cold; 0.480 and 0.455 at fast_cold; 0.480 and 0.420 at slow_hot; 0.490 and 0.443 at fast_hot | at least 0.2 | signoff run, bench lane |
| clk2 setup and hold at the deserialiser clock pins | 231 and 241 ps at typical, 222 and 235 ps at slow_cold, 233 and 252 ps at fast_cold, 222 and 250 ps at slow_hot, 225 and 253 ps at fast_hot | at least 50 ps | signoff run, bench lane |
| sampler input offset, 20 mismatch samples, typical | 9.19 mV sigma at code 64; after trim 0.91 mV worst (each edge bisected to 200 µV), on the cascoded sampler; before the cascode 9.7 mV and 1.03 mV | after trim at most 6 mV | `signoff sim` of bench offset, 20 samples, on the cascoded sampler (sampler note) |
| threshold DAC reach, low / high | 102.5 / 101.3 mV typical, 92.2 mV worst (fast_cold) | at least 80 mV | signoff run, bench dac, every corner |
| threshold DAC largest step | 1.613 mV typical, 1.807 mV worst (slow_hot), monotonic at every corner | at most 2 mV | signoff run, bench dac, every corner |
| sampler-input eye, 100 µApp | 204.4 mVppd, 0.885 UI slow_hot; 304.9 mVppd, 0.889 UI slow_cold; both threshold DACs real, samplers swapped as in the sub-receiver; 0 conducting HBTs past the model card's limits over either run | at least 120 mVppd and 0.55 UI, extracted; 0 devices (project row) | signoff run, bench eye (benches/frontend.py eye, 254 bits) |
| input-referred noise, 10 MHz to 12 GHz | 0.659 µA rms slow_hot, 0.797 slow_cold, both threshold DACs real | at most 1.5 µA rms, extracted | signoff run, bench noise |
| smallest HBT tail or sink VCE in the front end, samplers and DACs | 0.316 V (a DAC unit sink, slow_cold), 0.518 V at typical, over 43 devices | at least 0.3 V | signoff run, bench afe_op, every corner |
| residual offset at the sampler inputs | 0.97 mV worst (fast_cold) | at most 10 mV | signoff run, bench afe_op, every corner |
| bias references after a start from zero | every block within 0.087% of its DC solve (worst the offset loop at typical), supplies ramped in 20 ns; the bias block's branches settle last, 161 to 251 ns | at most 2% (project row) | signoff run, bench cold_start, every corner |
| front end powered up from zero, real bias block, clock held | the residual at the sampler input stays within 10 mV from 5.47 µs at typical and 7.44 µs at slow_cold, and ends at 0.88 and 0.96 mV | at most 20 µs and 10 mV (project rows) | signoff run, bench afe_start, 21 µs |
| trim on transistors, one sub-receiver with a mismatched even sampler, typical | code 64 made 64 errors in 129 bits, the code that a search on the transistors found (33) made 0 errors in 129 bits, and the transistors, the model's DAC table and the calibration took the same sign (sign_agrees 1); the even sampler's input lay 33.2 to 39.2 mV from zero at its instants | untrimmed at least 1 error, trimmed 0, sign_agrees at least 1 (project rows) | benches/trim.py by hand on the cascoded sampler (the CI's trim run had not ended) |
| voter at every select code | 0 select errors in 160 decisions at typical, slow_hot and slow_cold (the vote with one input against two, and A, B or C alone against the other two); the beta helper's collector-base junction at most +0.183 V forward (slow_cold), its VCE at most 0.944 V | 0 errors and at most 0.3 V (project rows) | signoff run, bench voter (fast_hot and fast_cold by `signoff sim`: 0 errors, −0.582 V and −0.151 V, 1.274 V the largest VCE; at fast_cold code 2's operating point needs every HBT started off, which the bench now retries with, a change made after the CI run) |
| deserialiser, one lane at 2 Gb/s | 0 errors at every corner, 258 or 259 bits each; a word-divider ring started outside its Johnson states in reset clears, and one started in 10010010 with rst low returns to the valid sequence in 1 word period at every corner | error-free, at least 256 bits, every corner; ring back within 2 word periods (project row) | signoff run, bench deser, all cases |
| converter window margin | 124.4 mV typical, 46.9 slow_hot, 40.5 slow_cold, 155.2 fast_hot, 127.5 fast_cold (open at the slow corners) | at least 100 mV | signoff run, bench converter_op |
| converter duty error, lv stress | 3.52% worst (slow_hot, clk2); 0.0 mV at every corner | at most 10%; 0 mV | signoff run, bench converter_op |
| energy | 21.7 pJ/bit at typical, both supplies, deserialisers included (see below) | at most 32 pJ/bit | signoff run, bench lane with its deserialiser run |
| model against the transistor lane, sampler-input eye at 100 µApp | 3.23% at typical (model 269.8 mVppd, lane 261.4), 3.62% at slow_cold, 4.68% at fast_cold, 8.05% at slow_hot (model 218.9, lane 202.6, 2 ps), 9.20% at fast_hot (model 175.2, lane 160.5) | at most 20% | signoff run, bench lane with its own model fit |
| DAC codes found by the logic on the fitted model | 6 of 6 at every corner in the lane bench (64 for all six at slow_hot, 64 or 65 elsewhere) | 6 | signoff run, bench lane |
| model against a transistor sub-receiver, sampler-input eye | worst of 30 and 100 µApp: 11.1% typical, 11.4% slow_hot, 9.0% slow_cold, 10.3% fast_hot, 12.9% fast_cold | | signoff run, bench model (benches/model_fit.py, full fit) |
| sensitivity for a voted error rate of 1e-12 (model estimate) | 24.4 µApp typical, 36.2 slow_hot, 24.2 slow_cold, 25.2 fast_hot, 26.3 fast_cold, with each corner's fitted noise (0.66 to 0.88 µA rms input-referred), 0.5 ps rms jitter and the worst PRBS7 bit | at most 45 µApp (stretch) | signoff run, bench model (fit and budget) |
| logic bench on the real-number lane model | 9 cases, 0 failed checks; an offset beyond the DAC's reach ended in a flagged time-out; 0 unknown outputs after reset (Icarus) | no failed check, at least 5 cases, the time-out flagged, no unknown output | signoff run, bench logic, model with fixed test parameters |

The lane, strike, model, offset, cold-start and other sign-off figures come from `signoff run signoff/mazvote.toml` in `.ci/run` on a clean clone of 7bd0ecf (after it this revision changes only documents), with an empty HOME and the locked limits beside it (see Cost below). In that run the 5 ps lane stopped 1.1 ns to 1.2 ns in, as the dividers start, at typical and fast_hot, and the bench ran it again with a 4 ps largest step. At slow_hot the 5 ps and 4 ps runs stopped at 1.21 ns (NaN in the clk2 converter's level-shift follower and in the TIA's bias reference), and the 2 ps run passed (3080 CPU s). The energy table comes from the CI run's lane at typical. A transient of this length proves no low error rate: it shows 292 bits without error at typical, and ngspice's devices are silent in a transient.

## Lane runs

The lane bench first fits the sub-receiver model at its corner in its own run folder (benches/model_fit.py --for-lane, the fit without the model bench's transistor eye check), runs the logic on that model through calibration to find the six DAC codes (benches/find_codes.py), and runs the transistor lane with those codes. It compares the lane's sampler-input eye with the fitted model's. It starts the whole transistor lane from its DC operating point and proves the start before the first compared bit (doc/notes/lane_operating_point.md): every block's bias reference within 2% of its own block solve, every bias branch within 2% of the bias block's solve, the residual at every sampler input within 10 mV, and each offset loop's integrator node, taken against its own sub-receiver's vcc, within 5 mV of the closed front-end solve. In the sign-off run at typical the references were within 0.37%, the residual was 1.04 mV and the integrators were within 0.98 mV (3.48 mV at slow_hot, the largest). It then reads the collector and emitter of every npn13G2 at the first time point, which is the operating point, and prints the largest VCE. Over the whole run it counts the conducting npn13G2 that pass a limit of the kit's model card (vce_max 1.6 V, vbe_max 1.6 V, vbc_max 5.1 V) at any time point, from ngspice's own check (warn=1, with maxwarns above devices times time points) and a readout of every device's largest voltages, which must agree, and it lists by name the devices that pass a limit only while they carry no current (doc/notes/avalanche.md, Safe operating area over the run). It solves with KLU, trap integration, a 5 ps largest step, chgtol = 1e-16 and trtol = 40, and its figures agree with a 2 ps gear run (doc/notes/lane_operating_point.md, Cost). A run that stops on its step runs again at 4 ps and then at 2 ps. Once data run, the photocurrent and the clock come from behavioural sources, which set no breakpoints; the start, and in the strike run a window around each strike, keep the PWL sources' breakpoints (doc/notes/ci_cost.md, Second round and Third round). It runs the one-lane deserialiser's power-up case for the energy only at typical, where the energy row binds, with the deserialiser bench's own 18 words. No bench reads what another bench made: the lane, the model bench, the DAC bench and the deserialiser bench each run their own fit, sweep or case, and each bench that uses the logic's Verilator model builds it in its own run folder. ngspice's rusage reports wall time on this machine, so the lane's cpu_s_per_bit (2.18 at typical in the sign-off run, 14.7 time points and 73.1 Newton iterations a bit) is wall time, and every bench's own cpu_s figure, read from the process's rusage, is the CPU measure.

| block group | energy at typical (pJ/bit) |
|---|---|
| TIA, post-amplifiers, offset loops | 4.56 |
| samplers and threshold DACs | 3.17 |
| voters | 1.54 |
| demultiplexers | 3.90 |
| clock buffers and dividers | 5.28 |
| CML-to-CMOS converters | 2.15 |
| bias | 0.40 |
| deserialisers' first stages in the lane deck | 0.02 |
| deserialisers and word divider (one-lane run, word divider counted eight times) | 0.70 |
| total from both board supplies | 21.72 |

doc/plots holds the input network's loss (channel_loss.png), the sampler-input eye of the front-end bench (eye_frontend_typical.png) and of the lane (eye_lane_typical.png), and the strike run's four places (strike_typical.png), all at typical. benches/plot_lane.py drew the last two from the sign-off run's lane and strike runs at typical (CI of 00e2a4b, whose lane and strike figures 32c775c repeats). The lane's eye traces are straight between the simulator's time points, about 15 a bit once data run. The rows still open, each with its reason and best figure, are listed in signoff/pending, which CI prints.

## Cost

Every bench makes what it reads in its own run folder: the lane its own model fit, code search, Verilator build and (at typical) deserialiser run, the model bench its own full fit, the DAC bench and the fit each their own DAC sweep. In the clean-clone `.ci/run` of 7bd0ecf with an empty HOME the unit tests (615, all passed) took 464 s on eight workers, and the sign-off rows 3298 s on 8 cores, with 410.1 CPU minutes in the benches' own cpu_s, and the four planted faults were caught. The whole run took 3976 s and 455.4 CPU minutes (452.3 user, 3.2 system, from bash `time`), and it ended SIGNOFF FAIL on one item outside the pending list: the voter bench at fast_cold, whose code-2 operating point did not converge. b48aa58 retries such a code with every HBT started off, and `signoff sim` of the voter at fast_cold then met both voter rows; the CI has not been run again on it. The CI with the kept results of the revision before took 264.9 CPU minutes in all (2358 s), so a 2-core machine cannot finish this CI within 120 minutes, and ci_two_cores stays on the pending list (doc/notes/ci_cost.md, Without kept results).

| bench | corners or samples | CPU minutes |
|---|---|---|
| lane, with its own model fit, code search and Verilator build, and at typical its deserialiser run | 5 | 187.3 |
| strike, with the SOA readout | 3 | 77.0 |
| model, full fit and budget | 5 | 39.9 |
| offset | 20 samples | 35.7 |
| deser | 5 | 34.1 |
| converter_op | 5 | 15.9 |
| cold_start | 5 | 7.6 |
| eye, noise, afe_op | 2, 2, 5 | 5.9 |
| trim | 1 | 4.0 |
| voter (fast_cold failed) | 4 | 2.8 |

The largest single runs were the lane at slow_hot (3080 CPU s with its 2 ps retry), at typical (2382 CPU s, with a 4 ps retry and the deserialiser's power-up case) and at fast_hot (2279 CPU s).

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
| dac, deser, voter, frontend | the block benches at CORNER |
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
