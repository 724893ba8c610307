# Trim bench

The trim bench (benches/trim.py with its deck benches/trim.sp, bench trim) shows on transistors that the even sampler's DAC code matters, and that a code step moves the threshold the way the lane model and the calibration logic take it to. The lane can show neither. At 100 µApp the eye at the sampler is wider than the DAC's reach and the lane has no mismatch, so every code decides the same bits. The DAC bench drives the sampler with its inputs unswapped, so it never sees the sign through the sub-receiver's wiring.

The bench gives one sub-receiver a large, fixed sampler mismatch, finds the trim code by a search on the running sub-receiver, and counts the even sampler's errors on a small PRBS7 signal at code 64 and at the code found. Its rows, trim_errors_untrimmed and trim_errors_trimmed, are judged at typical. You run it with `signoff sim signoff/mazvote.toml trim --corner typical`, or by hand with `python3 benches/trim.py --corner typical --rundir DIR`, where `--swing` sets another photocurrent swing.

## Testbench

The deck instantiates circuits/subreceiver.sp as it stands, so the pad, TIA, PA1, PA2, offset loop, clock buffer, both samplers and both DACs are wired as in the lane, with the samplers on PA2's outputs swapped. The rest of the deck follows the lane deck:

| part | in the bench |
|---|---|
| photocurrent | a PWL with two corners an edge, shaped by an RC of the sub-diode's 5.3 ps transit time and a transconductance |
| sub-diode and bond wire | subdiode and bondwire of the input network model, cathode through 1 Ω to vcc |
| clock | 8 GHz from 50 Ω, 20 ps edges, 0.5 V swing on each side, held with clk8p low until it starts; 50 Ω rppd termination to vcc and the 30 fF pin route |
| bias | the bias block from 100 µA with its source's 1 MΩ; the sub-receiver takes branches 0 to 8, as sub-receiver A does, and the spare branches sit on vcc |
| codes | each pin from vdd or ground through 1 kΩ; the odd DAC stays at code 64 |
| supplies | vcc and vdd of the corner, without the package |
| run | the lane's options (KLU, trapezoidal, reltol 1e-3, trtol 40, chgtol 1e-16) and a 5 ps largest step |

The voter inputs that load the sampler outputs in the lane are left out.

Every run starts at its operating point the way the lane does. Each block is solved alone in its context at the run's even code, the front end's closed-loop solve (the front-end bench's) replaces the front end's nodes, and the cut-off HBTs start off. A run fails unless, until data arrive, the sampler input stays within 10 mV of zero and the offset loop's integrator within 5 mV of its closed-loop solve. In the final run the worst of all eleven runs were 1.22 mV and 1.03 mV.

## Mismatch sample

The kit's mismatch model draws one emitter-area factor with 10% sigma for each npn13G2. The bench sets the areas of six HBTs of the even sampler (xsr.xse) with `alter` before each operating point, so the sample does not depend on the order of the netlist. No other device is mismatched.

| device under xsr.xse | role | emitter area |
|---|---|---|
| xms.xfront.xqinp | input device on inp | 0.75 |
| xms.xfront.xqinn | input device on inn | 1.25 |
| xms.xfront.xqsp | emitter sink on dacp | 0.75 |
| xms.xfront.xqsn | emitter sink on dacn | 1.25 |
| xms.xfront.xmaster.xqdp | master data device on the inp side | 0.75 |
| xms.xfront.xmaster.xqdn | master data device on the inn side | 1.25 |

These six set the threshold to first order. Each is 2.5 sigma from nominal, in the direction that raises the threshold at the sampler's own inputs. Their VBE alone would move it by about 38 mV, and the bench finds about 47 mV. Such a sample is far beyond a likely one (the offset bench's 20 samples reach 28.5 mV). It is chosen so that code 64 fails at a moderate signal and the trim moves the code by about 30 steps, well inside the DAC's reach. The bench fails when the offset it finds lies outside 20 to 80 mV.

## Trim search

The search runs on the running sub-receiver at a quiet input. The photocurrent is held at its average, the clock runs, and each run holds one even code. The bench reads five decisions of the even sampler after three settling ones and takes the share of ones, as the calibration logic counts ones. Codes 0 and 127 are tried first. A binary search then raises the code on mostly ones and lowers it on mostly zeros, which is the calibration's step rule, and keeps the last code below the crossing. The offset (offset_mv) is read from the code found and the fitted typical DAC table of the lane model.

At typical the trials gave:

| code | 0 | 127 | 64 | 32 | 48 | 40 | 36 | 34 | 35 |
|---|---|---|---|---|---|---|---|---|---|
| ones at a quiet input | 100% | 0% | 0% | 100% | 0% | 0% | 0% | 100% | 0% |

So the quiet input crosses the threshold between codes 34 and 35, and the offset is +47.2 mV at the sampler's inputs.

## Sign of a code step

sign_agrees is 1 when three directions agree. The trials must show the ones falling as the code rises, with every mostly-ones code below every mostly-zeros code (the bench fails if the two kinds overlap or one is missing). The lane model must take them to fall: its fitted DAC table rises from code 0 to code 127, and it decides a one where its input lies above the threshold. The calibration must take them to fall too: it raises the code on too many ones. The bench reads the model's direction from model/params_typical.txt and model/subreceiver_model.sv, and the calibration's from rtl/offset_cal.sv. The project row trim_sign_agrees holds it at 1, so a sign that the three do not share fails the sign-off.

Because the samplers take PA2's outputs swapped, agreement shows that a code step moves the threshold in the light's terms the same way as in the model.

## Error runs

The average photocurrent is the lane's, 27.85 µA a sub-diode (the mean of 100 µApp at 6 dB extinction), so the front end runs at the lane's operating point. Only the swing is cut, to 4 µApp a sub-diode (12 µApp for the whole diode). At the even sampler's instants its input then lies 33.2 to 39.2 mV from zero, below the sample's 47 mV offset (benches/trim.py at typical on the schematic with the cascoded input pair, which prints the range of the untrimmed run as even_input_min_mv and even_input_max_mv; the sampler before its cascode gave 33.0 to 39.2 mV). The clock keeps the lane's sampling phase.

Each error run sends 260 bits of PRBS7, so the even sampler takes all 127 bits of the pattern, once at code 64 and once at the code found. The decisions are read 60 ps after each falling crossing of the sampler clock, about 50 ps after both samplers' outputs change. The even sampler decides every other bit, so the bench searches both bit phases and latencies of 0 to 8 decisions. A run shows an alignment when its best one leaves under 30% of the bits wrong and every other one at least twice as many. Every run that shows one must show the same, at least one run must show one, and both runs are counted there. The bench fails on fewer than 64 compared bits.

## Results

Schematic figures at typical, from `signoff sim signoff/mazvote.toml trim --corner typical` on the circuits of 21 December 2026 at 01:15 UTC. The run printed:

| figure | value |
|---|---|
| trim.swing_uapp | 4 |
| trim.code_found | 34 |
| trim.search_trials | 9 |
| trim.offset_mv | 47.2 |
| trim.errors_untrimmed | 64 |
| trim.bits_untrimmed | 129 |
| trim.errors_trimmed | 0 |
| trim.bits_trimmed | 129 |
| trim.errors_odd | 0 |
| trim.sign_agrees | 1 |
| trim.start_residual_mv | 1.223 |
| trim.start_integrator_mv | 1.031 |
| trim.cpu_s | 333.7 |

At code 64 every error is a one read as a zero, as a raised threshold should give. The odd sampler, without mismatch at code 64, made no errors in either run, so the signal itself is clean. The even sampler's alignment is bit phase 0 at a latency of one decision.

The bench costs between 5 and 6 CPU minutes. Each of the nine trials takes about 3.5 s of block solves and 5 to 10 s of transient, and the two error runs took 95 s and 109 s of analysis.

## Measurement notes

**All or nothing at code 64.** The front end leaves the even sampler's input within a narrow band at its instants, so with this sample code 64 either decides every bit right or loses many ones at once. At 6 µApp a sub-diode, on an earlier state of the circuits, the input lay 50 to 57 mV from zero and code 64 made no errors. At 4 µApp it reads every one as a zero, and its decisions are then constant and show no alignment alone. The bench therefore takes the alignment from the run that shows one and counts both runs there, and it fails when neither run shows one.

**Reading the odd sampler.** The odd sampler has no retiming latch, but it decides at the falling edge of the sampler clock, so its output changes about 8 ps after that edge, as the even sampler's does. Read on the rising edge, 60 ps later, it sat 10 ps before its own change. Both samplers are read on the falling edge.
