# CI cost

CI must run on a 2-core machine within 120 minutes, so the whole of .ci/run should stay under 200 CPU minutes (user plus system). A clean-clone run of the revision before these changes took 336 CPU minutes of user time. The unit tests ran one after another, and among the benches the offset samples took 32 CPU minutes, the cold starts 22 and the converter 18. This note gives what each change saved on those four. Every figure here was measured on the schematic, and the before and after runs of a bench used the same circuits (the revision before these changes), so only the benches differ.

| part | before | after |
|---|---|---|
| unit tests, wall time on two workers | 436 s (one after another) | 303 s |
| offset, 20 samples | 32 CPU minutes (CI) | 24.0 CPU minutes |
| cold start, one corner | 330 to 370 CPU s | 65 to 95 CPU s |
| converter, one corner | 245 to 265 CPU s | 190 to 217 CPU s |

Over CI's five cold-start and five converter corners and the 20 offset samples, these benches drop from about 72 to about 48 CPU minutes.

## Reading a bench's CPU time

A command bench prints `cpu_s` at its end with `bench.report_cpu()`, which covers the script and its ngspice runs. ngspice's `rusage` reports wall time in this build, not CPU time: "Total analysis time" and "Total elapsed time" both read 7.4 s for a run that took 3.1 CPU seconds while sharing a core. A deck bench therefore reads the CPU seconds of its own ngspice process from /proc at its end, through a command substitution, and prints them as `cpu_s`. The converter bench's progress lines still give ngspice's analysis seconds, which are wall time.

## Unit tests

`make test` runs pytest with pytest-xdist, one worker a core (`-n auto`). Set `TEST_JOBS` to use fewer workers (`make test TEST_JOBS=2`). Two tests take most of the suite's time, the cold lane's start check and the logic bench's planted stuck lock, at about 160 s each. tests/conftest.py puts them and the find_codes tests at the front, each followed by one short test, and `--maxschedchunk 1` makes each worker take two tests at first and then one at a time, so each worker starts on one of the two. By default xdist hands each worker a quarter of its share at once, and one worker then ran both. Distribution by file (`--dist loadfile`) does not help either, because it sends the files with the most tests first. Every test that writes files already used its own tmp_path. The model tests build the Verilator harness in build/model, which all workers share, so their fixture now holds a file lock while it runs make.

Runs of `make test` in a fresh copy of the tree, with the shared machine's load at about 8 on 8 cores:

| run | wall s | CPU s (user plus system) | tests |
|---|---|---|---|
| before, one after another | 436 | 571 | 434 passed |
| after, `TEST_JOBS=2` | 303 | 720 | 436 passed |

The CPU time does not drop, and under this load it rose: the two long tests took 229 s and 218 s beside each other against 159 s and 158 s alone. The suite's wall time on two workers is set by those two, each of which runs alone on its worker for most of the run. The slowest tests after the change:

| test | s |
|---|---|
| test_lane_start.py::test_cold_lane_fails_its_start_check | 229.1 |
| test_logic_bench.py::test_bench_catches_stuck_lock | 218.0 |
| test_find_codes.py::test_codes_near_the_ideal_code | 29.0 |
| test_find_codes.py::test_garbled_parameter_file_fails | 28.7 |
| test_rtl.py::test_unit_bench[mazvote_logic_tb] | 13.1 |
| test_model_fit.py::test_fit_linear_recovers_two_real_poles | 9.5 |
| test_model_fit.py::test_fit_linear_recovers_a_complex_pair (two cases) | 7.6, 6.7 |
| test_model_fit.py::test_fit_linear_keeps_an_inverted_sign | 7.5 |
| test_rtl.py::test_synthesis | 6.9 |
| test_rtl.py::test_unit_bench[offset_cal_tb] | 5.0 |
| test_cold_start.py::test_missing_bias_source_fails (both cases) | 2.6, 2.5 |

The garbled-file test of find_codes took under 2 s one after another, because it reused the Verilator build of the test before it in the same module folder. On another worker it builds again. The cold-start tests dropped from 3.9 s to 2.5 s with the shorter TIA run.

## Sampler offset

Each offset sample is one ngspice run of about 60 transients, one for each step of the trim search and of the edge bisections. Two changes cut its cost, and neither changes what a transient computes.

- The level under test sits in its own DC sources in series with the stepped sources. A transient at a new level then needs an `alter` of those two sources in place of `alterparam` and `reset`, which reloaded the whole deck. `reset` is left only where the code changes. It cost about 0.45 s a transient.
- A transient that only narrows the edge after a one ends after the second decision (310 ps in place of 560 ps). Those were 23 of the 60 transients of sample 2. The check that the steps set each decision's history then reads the first decision alone.

On sample 2 at typical these changes took the run from 101 to 73 CPU seconds, and every figure stayed the same to the printed digits.

| sample 2 | before | after |
|---|---|---|
| untrimmed_mv | 7.6385 | 7.6385 |
| trimmed_mv | 0.34922 | 0.34922 |
| trim_code | 58 | 58 |
| hysteresis_mv | 3.9063 | 3.9063 |
| transients | 60 | 60 |
| CPU s | 101 | 73 |

The step and tolerances were kept, because the hysteresis follows the largest step closely. The settings below were tried on sample 2 with the new deck:

| settings | CPU s | trimmed_mv | hysteresis_mv |
|---|---|---|---|
| gear, 4 ps largest step (kept) | 73 | 0.349 | 3.906 |
| KLU | 73 | 0.349 | 3.906 |
| trtol = 20 | 71 | 0.349 | 3.906 |
| trap | 68 | 0.364 | 4.004 |
| 6 ps | 60 | 0.349 | 3.662 |
| 8 ps, chgtol = 1e-16 | 68 | 0.379 | 4.004 |
| 8 ps | 80 | 0.516 | 0.000, and the history check failed |

Over the 20 samples, `signoff sim signoff/mazvote.toml offset --samples 20 -j 2` took 24.0 CPU minutes (1440 s, 56 to 84 s a sample as the shared machine's load changed), against 32 in the CI run before. Its figures agree with the sampler note's 20-sample table of the same circuits to every digit given there:

| typical, 20 samples | mean | sigma | least | greatest |
|---|---|---|---|---|
| untrimmed_mv | 2.61 | 8.73 | −8.51 | 28.54 |
| trimmed_mv | 0.47 | 0.29 | 0.11 | 1.00 |
| hysteresis_mv | 3.52 | 0.54 | 2.69 | 4.93 |
| transients | 59.5 | 1.3 | 58 | 64 |

## Cold start

The bias block's start was 1 µs long at a 10 ps largest step and took about 205 of the 330 CPU seconds of a corner. Each block's start now lasts at least 1.3 times the time its slowest reference takes to come within 0.01% of its DC current at typical, and the bias block runs with a 50 ps largest step. The TIA still needs 10 ps, since at 100 ps it stopped at fast_cold, and the other blocks keep 10 ps because their short runs cost little. The offset loop's reference still drifts at 100 ns, so its run stays at 100 ns.

| block | within 0.01% at typical (ns) | run before (ns) | run after (ns) |
|---|---|---|---|
| tia | 6.3 | 100 | 20 |
| postamp | 12.5 | 100 | 25 |
| offset_loop | beyond 100 | 100 | 100 |
| sampler, sampler_ms | 15.6, 13.2 | 100 | 30 |
| threshold_dac | 23.8 | 100 | 40 |
| voter | 25.5 | 100 | 40 |
| clock_buffer | 102.8 | 300 | 150 |
| divider2 | 90.7 | 300 | 150 |
| demux2 | 25.7 | 100 | 40 |
| cml_to_cmos | 41.5 | 100 | 80 |
| bias | 445.9 | 1000 | 600 |

With a 50 ps step over 600 ns the bias block took 24 CPU seconds against 123 s with 10 ps, and its figures moved by 0.00008 percentage points and 3 ps.

Runs of `signoff sim signoff/mazvote.toml cold_start --corner CORNER`, CPU seconds from /usr/bin/time (user plus system):

| corner | CPU s before | CPU s after | worst_error_pct before | after |
|---|---|---|---|---|
| typical | 334 | 74 | 0.084231 | 0.084231 |
| slow_cold | 368 | 66 | 0.00017 | 0.0027 |
| fast_cold | 333 | 75 | 0.10069 | 0.10069 |
| slow_hot | | 95 | 0.058 (in the cold-start note) | 0.058073 |
| fast_hot | | 89 | 0.0085 (in the cold-start note) | 0.0084503 |

Every settling time stayed the same to the printed digits except the bias block's (218.27 to 218.28 ns at typical, 197.30 to 197.57 ns at slow_cold, 153.24 to 153.18 ns at fast_cold), which follows its 50 ps step. Every error moved by at most 0.0034 percentage points, the voter's, demux2's and at slow_hot the divider's most, because their runs now end while their references are still about 0.003% from their DC currents. The slow_hot and fast_hot runs were made after the change alone, and their worst errors match the cold-start note's. Over five corners the bench drops from about 23 to about 7 CPU minutes.

## Converter

The window sweep has no demux2 in its deck, so it does not need the 2 ps step that the in-place run needs at fast_hot. It now runs with a 5 ps largest step. With KLU as well it took 76 s in place of 89 s at slow_cold, but at fast_hot its operating point met a singular matrix before gmin stepping found it, which the bench counts as a failure, so it stays on the default solver. The sweep's levels were sample means, which depend on where the simulator puts its points, so a 5 ps step moved the slow_cold margin from 42.0 mV to 42.9 mV. They are now time means, which gave 41.2 mV at 2 ps and 41.0 mV at 5 ps. At both corners every swept copy passed or failed as before.

| sweep at slow_cold | CPU s | window_margin_mv |
|---|---|---|
| 2 ps, sample mean (before) | about 150 | 42.0 |
| 2 ps, KLU | 127 | 42.0 |
| 5 ps | 89 | 42.9 |
| 5 ps, KLU | 76 | 42.9 |
| 5 ps, KLU, time mean | 76 | 41.0 |
| 5 ps, time mean (kept) | 89 | 41.0 |

The in-place run keeps its 2 ps step and now uses KLU, which gave the same waveforms to the digits written and about 8% less time at slow_cold.

Runs of `python3 benches/converter_op.py --corner CORNER`, CPU seconds from /usr/bin/time (user plus system), the machine's load higher for the runs after:

| figure | slow_cold before | after | fast_hot before | after |
|---|---|---|---|---|
| window_margin_mv | 42.0 | 41.0 | 155.3 | 155.3 |
| window_low_mv, window_high_mv | 486.0, 636.9 | 486.3, 637.2 | 503.3, 827.1 | 503.8, 827.1 |
| clock_window_low_mv, clock_window_high_mv | 515.5, 612.2 | 514.5, 611.3 | 506.7, 834.3 | 506.5, 833.2 |
| duty_data_pct, duty_clock_pct | 0.71, 1.69 | 0.71, 1.69 | 0.71, 1.45 | 0.71, 1.45 |
| stage_cm_mv, stage_side_mv | 557.3, 308.6 | 557.3, 308.6 | 671.3, 270.5 | 671.3, 270.5 |
| ref_start_error_pct | 0.19 | 0.19 | 0.22 | 0.22 |
| CPU s | 266 | 217 | 244 | 190 |

Every other figure stayed the same. A corner takes about 50 CPU seconds less, about 4 CPU minutes over five corners. The in-place run is now about half of a corner, and its 20 ns hold at a 2 ps step is about half of that run. A shorter hold would move the reference check.

# Second round

The clean-clone CI after the first round took 346 CPU minutes (343 user and 3 system, from `times` at the end of .ci/run) and 2939 s on 8 cores. By bench, from each run's `cpu_s`: the lane 120 over five corners, the offset samples 40, the deserialiser 39, the strike runs 38, the model fits 38, the converter 16, the cold starts 8, the unit tests about 13. This round cut the work that two benches did twice and the time points that the sources' breakpoints forced, and changed no circuit, row, corner, sample or bit count. Every figure below was measured on the schematic of one revision (07265e6, the circuits of the CI run above), one run each, on this machine.

## What ran twice

- **The model fit.** The lane bench and the model bench fitted the same sub-receiver at each corner, the lane with `--for-lane` (178 CPU s at typical) and the model bench in full (286 to 650 CPU s a corner). Both now ask for the full fit, which keeps its output and files under build/cache (benches/mazlib/cache.py), named by a hash of the corner's header, the fit's cells and every file under benches, circuits and channel. Whichever bench runs first at a corner makes it; the other waits on its lock and copies it. In a run of the lane and the model bench at fast_hot side by side, the model bench waited 5.6 minutes for the lane's fit and then took 5 CPU s, and printed the same figures as a fit of its own (model_error_pct 10.26, sensitivity 25.16 µApp).
- **The DAC sweep.** The model fit sweeps all 128 codes of the threshold DAC at each corner, as the DAC bench does (97 CPU s at typical). The sweep is kept the same way, so the second of the two copies it.
- **The deserialiser's power-up case.** The lane booked the deserialisers' energy at typical from a 5-word power-up run (143 CPU s) beside the deserialiser bench's own 18-word run of the same case. The lane now asks for 18 words, and the case is kept, so one run serves both.
- **A unit test.** tests/test_logic_bench.py applied tests/faults/checker_lock_stuck.patch to a copy and ran the logic bench, 160 to 220 s, which is what the sign-off's planted fault checker_lock_stuck does in every run. It was dropped.

A kept result is read only for the same inputs: a changed cell, header or bench source gives another name, and CI starts from a clean clone with nothing kept. tests/test_cache.py, and the kept-sweep and kept-case tests of the DAC and deserialiser benches, check the names and the copies.

## Breakpoints in the lane

ngspice cuts the step to a tenth of the time to the next breakpoint at every corner of a PWL or pulse source. In the typical lane run 37% of the steps were under 1 ps, gathered at the photocurrent's 2 ps edges and the 8 GHz clock's four corners a period; the run took 26.3 time points a bit against the 12.5 that its 5 ps largest step allows. A behavioural source's `pwl(time, ...)` gives the same waveform with no breakpoints (a two-source test deck: 142 time points with a PWL source, 110 with the behavioural one alone).

| lane at typical, 336 bits, 5 ps | time points a bit | iterations a bit |
|---|---|---|
| PWL photocurrent, pulse clock (before) | 26.3 | 105.7 |
| behavioural photocurrent | 21.3 | 92.2 |
| behavioural photocurrent, clock from a behavioural source after the start | 14.7 | 73.1 |
| behavioural photocurrent and clock from t = 0 | stopped at 1.35 ns (NaN in the clk2 converter's follower), ran again at 2 ps | |

The clock now comes from a PWL source with every breakpoint until the first period start after t_data, in series with a behavioural source that carries it from there, so the start, where the dividers begin after rst, is stepped as before. tests/test_lane_bench.py checks that the two sources sum to the pulse source of before.

| figure, typical | before | after |
|---|---|---|
| bit errors, bits | 0, 284 | 0, 284 |
| eye height (mVppd), width (UI) | 262.5, 0.940 | 262.2, 0.932 |
| demultiplexer margins (UI) | 0.479, 0.442 | 0.483, 0.442 |
| clk2 setup and hold (ps) | 232.1, 248.5 | 232.2, 248.5 |
| model error (%) | 2.75 | 2.89 |
| energy (pJ/bit) | 21.572 | 21.570 |
| start: references, residual, integrators | 0.369%, 1.043 mV, 0.984 mV | the same |

At slow_cold the new sources gave 14.7 time points and 93.2 iterations a bit, 0 errors in 283 bits, margins 0.476 and 0.433 UI, setup and hold 224.2 and 236.7 ps and a model error of 3.24% (0.475, 0.434, 224, 237 and 3.25% before, README).

The strike run keeps every breakpoint of both sources, as before. With the clock behavioural after the start, its 5 ps run stopped at typical 136 ps after the fourth strike (NaN in the struck TIA's input device), and a 2 ps run costs about twice as much. With the behavioural photocurrent alone it took 28.4 time points and 112.2 iterations a bit at typical against 33.5 and 125 before, with the same upsets (3, 1, 1 and 3 decisions), recoveries (3, 1, 1 and 3 UI) and 0 voted errors in 180 bits; but in the clean-clone CI of that revision (8659c4d) its 5 ps and 4 ps runs at slow_hot both stopped at 13.2373 ns, 90 ps after the fourth strike, in sub-receiver A's sampler (xse.xms.xfront.xmaster.xqxn), and the corner ran again at 2 ps. The strike run's stimulus is therefore the same as before this round, whose 5 ps runs passed at all three corners.

## Retry step of the lane

At fast_hot a 5 ps run stops about 1.1 ns in, as the dividers start after rst, and the lane ran again with 2 ps. A run now tries 4 ps before 2 ps. At fast_hot with code 64 (`--code 64`, so without the model fit):

| largest step | time points a bit | iterations a bit | CPU s | eye (mVppd, UI) | margins (UI) | setup, hold (ps) |
|---|---|---|---|---|---|---|
| 2 ps (the logic's codes) | 35.6 | 131.9 | 1937 with the bench's full model fit, which took about 5.5 minutes on two threads | 161.3, 0.947 | 0.492, 0.443 | 227.7, 254.7 |
| 3 ps | 24.0 | 95.8 | 819 | 161.1, 0.939 | 0.491, 0.443 | 227.7, 254.7 |
| 4 ps | 18.2 | 79.9 | 697 | 160.8, 0.927 | 0.490, 0.443 | 227.7, 254.8 |

All three gave 0 errors in 285 bits and the same start check. The eye width follows the step by up to 0.02 UI, because the crossings are interpolated between time points; the lane prints it only beside its eye height, which the model agreement row reads.

## Converter

The in-place run had a 2 ps largest step at every corner because demux2 stopped a 5 ps run at fast_hot. It now runs at 5 ps and runs again at 2 ps when a run stops. Its levels are now time means, as the sweep's are, because a sample mean follows the time points. At typical:

| figure | 2 ps, sample mean (before) | 5 ps, time mean |
|---|---|---|
| time points of the in-place run | 21801 | 9269 |
| stage_cm_mv | 606.2 (time mean of the same run 607.3) | 607.4 |
| window_margin_mv | 125.0 | 124.4 |
| duty_data_pct, duty_clock_pct | 0.73, 1.45 | 0.78, 1.40 |
| ref_start_error_pct | 0.11 | 0.11 |
| CPU s | 270.5 | 193.1 |

At fast_hot both a 5 ps and a 4 ps run stop 0.15 ns after the inputs start, at xc1's level-shift follower, so the corner takes its 2 ps run after a failed 5 ps run: 286.9 CPU s against 190 before, with every figure as before (window margin 155.3 mV, duty 0.71 and 1.45%).

## Sampler offset

Each edge is now bisected to 200 µV in place of 50 µV, a thirtieth of the trimmed limit of 6 mV and an eighth of a DAC step. On sample 2 at typical the run took 47 transients and 74 CPU s in place of 59 and 92; the trimmed offset (0.120 mV), the code (66) and the hysteresis (3.711 mV) stayed the same, and the untrimmed offset moved from −3.476 to −3.405 mV.

## What did not help

- Deserialiser: looser abstol and vntol (1 nA, 0.1 mV) took 40560 iterations against 41936; gear 53478; reltol = 3e-3 38400, with the power-up energy 2% off. Behavioural clock and data sources with no breakpoints halved the iterations, but word_clk then toggled 3 times in place of 37, because with trtol = 40 the step went over the 2 to 3 fC TSPC nodes' edges. The PSP model's evaluation sets the cost of an iteration (perf: 31% in psp103.osdi and most of a further 16% in libm in the lane; about 10 ms an iteration in the deserialiser).
- A fast sine on a dummy RC as a step limiter for the lane's start: with trtol = 40 the truncation error never limited the step, up to 3 THz.
- CPU seconds of one and the same deck (the deserialiser's ring-recovery case) were 20.1 alone, 23.8 to 25.2 with eight copies at once and 26.0 with two copies at another time, so one run's CPU time moves by about 20% with the machine's load.

## Clean-clone CI of this round

CI on a clean clone of 8659c4d (this round with the strike run's photocurrent behavioural) ended SIGNOFF OPEN with exit 0 in 3122 s on 8 cores and took 347.7 CPU minutes (344.6 user, 3.1 system): no less than before. Its benches' own cpu_s, summed:

| bench | runs | CPU minutes | before this round |
|---|---|---|---|
| lane, with the model fits, and at typical the deserialiser's power-up case | 5 | 123.9 | 119.6, and the model bench's fits 37.5 |
| model (each copied the lane's fit) | 5 | 0.4 | |
| strike | 3 | 64.9 (slow_hot 2264 CPU s at 2 ps after two stopped runs) | 37.6 |
| offset | 20 | 40.9 | 39.5 |
| deserialiser (typical copied the lane's power-up case: 68 CPU s) | 5 | 39.0 | 38.6 |
| converter | 5 | 18.0 | 15.5 |
| cold start | 5 | 11.0 | 8.1 |
| trim | 1 | 6.9 | 4.9 |
| eye, noise, afe_op | 12 | 4.8 | |
| DAC (each copied the fit's sweep) | 5 | near 0 | |

What this round removed shows in the lane and model benches together, 124.3 against 157.1 CPU minutes. Three things ate the rest:

- The strike run at slow_hot ran a third time at 2 ps, since its photocurrent then had no breakpoints (above); its stimulus is now as before.
- Contention. Benches whose code did not change took more CPU time than in the run before: the cold start 129 to 138 CPU s a corner against 65 to 95 by hand and 8.1 minutes in all before, the trim bench 413 s against 294. Signoff starts the five lane runs and three strike runs together, each with a matrix of some 3000 nodes and 1741 transistors, and with the fits, the deserialiser and the offset samples beside them the load stayed at 8 to 10 on 8 cores; every run then waits on the shared cache. One run's CPU time on this machine moved by about 20% with load on its own (the deserialiser ring deck above). A 2-core machine runs two jobs at a time, so this sum overstates what it would spend; how much was not measured, since a run with `signoff run -j 2` takes about three hours here.
- Four of the twenty offset samples (7, 9, 13 and 19) took 298 to 323 CPU s against 64 to 96 s for the others, with as many transients (45 to 48, against 46 to 65): in those samples nearly every one of the 50 operating points fails the plain Newton iteration and dynamic gmin stepping and is found by true gmin stepping. That start costs about 16 CPU minutes a run, and the offset total of the run before (39.5 minutes) suggests it was there too; the offset deck's nodesets hold its latches at their balanced point, which mismatch moves.

CI on a clean clone of c76cdc7, with the strike run's stimulus as before, ended SIGNOFF OPEN with exit 0 (553 tests passed; spec 46 of 54 items, the open ones all on the pending list; faults 4 of 4; lock passed) in 2960 s on 8 cores and took 329.8 CPU minutes (326.7 user, 3.0 system), against 346 before this round:

| bench | runs | CPU minutes | largest run (CPU s) |
|---|---|---|---|
| lane, with the model fits and at typical the deserialiser's power-up case | 5 | 131.8 | 1705 (fast_cold) |
| strike, all three at 5 ps | 3 | 45.1 | 1041 (typical) |
| offset | 20 | 39.1 | 308 (sample 9); samples 7, 9, 13 and 19 took 268 to 308, the rest 62 to 90 |
| deserialiser | 5 | 36.6 | 623 |
| converter | 5 | 18.6 | 295 |
| cold start | 5 | 9.9 | 125 |
| trim | 1 | 6.3 | 377 |
| eye, noise, afe_op | 9 | 4.6 | |
| model, DAC (copied) | 10 | 0.4 | |

The lane ran at 5 ps at four corners and at 4 ps at fast_hot, with 14.6 to 14.8 time points a bit at 5 ps and 68.4 (slow_hot) to 94.0 (fast_cold) iterations a bit. Every lane figure kept its row; against the run before, the sampler-input eye that the lane prints beside the model's moved from 262.5 to 262.2 mVppd at typical, from 201.4 to 197.9 at slow_hot (model error 8.95% to 10.91%) and from 161.4 to 160.8 at fast_hot (4 ps in place of 2 ps); the demultiplexer margins moved by at most 0.004 UI and clk2's setup and hold by at most 0.5 ps. The offset rows kept their statistics (untrimmed mean 0.05 mV, sigma 9.70 mV; trimmed worst 1.03 mV against 1.06).

The lane at typical, run alone by hand after the CI (`signoff sim signoff/mazvote.toml lane --corner typical`, with nothing kept), took 1547 CPU s against 1656 in the CI run: the full fit, the 18-word power-up case and the transient (628 s of ngspice analysis time, which is wall time, on an otherwise idle machine; 14.7 time points and 73.1 iterations a bit), which the model and deserialiser benches then copy. So the lane's own runs lost less to contention (7%) than the short benches beside them.

The same four offset samples (7, 9, 13 and 19) needed true gmin stepping in both runs, 48 to 51 times each, so it follows their mismatch draws; it is left for the next round.

## Left to try

- The offset deck's start: four samples a run spend about 16 CPU minutes on gmin stepping. An operating point of sample 7 alone (its deck from the CI run, `op` in place of the search), by hand: the plain Newton iteration from the deck's nodesets does not converge in 100, 300 or 1000 iterations, while sample 8's converges in 19 (0.07 s); true gmin stepping then finds sample 7's point in 1443 iterations (5.5 s), with the holding slave latch 8 mV from its balanced point (sample 8's is 9 mV from it, found directly). Nodesets that put the slave and retime latches in a decided state, leaving out the 100 Mohm shunts, and spice3 gmin stepping (gminsteps 5 or 20, which failed, and source stepping after it) did not help. A dynamic gmin factor of 100 converged in 2.6 s, but to a decided slave (2.229 V against 2.368 V), so it would change the start of every run and needs the twenty samples run again. An operating point kept from a sample's first run, loaded as the next runs' starting values, would remove most of it.
- A run of CI with `signoff run -j 2`, about three hours here, would measure what a 2-core machine spends without the contention of eight jobs.
- The model fit's two transistor eye decks, the front-end eye bench and the trim bench still drive their photocurrent and clock from PWL and pulse sources. With behavioural sources after their start, as in the lane, they would take about a third fewer iterations; together they cost about 20 CPU minutes a run.
- The logic's Verilator harness is built again in every lane corner's code search (about 30 CPU s each).

None of these reaches 200 CPU minutes on its own estimate: the lane's 336 bits at five corners, the strike's 232 at three, the deserialiser's 18 words at five and the twenty offset samples are what the rows ask for, at the steps that their edges need, and they alone took about 250 CPU minutes in this run.

## Review of this round

Read again as at a design review, after the CI runs above:

- The lane and the converter bench each had a copy of the same retry loop (run, keep the stopped run's log, run again with a shorter step). Both now call mazlib.bench.run_with_retries, tested in tests/test_retries.py with a stop followed by a pass, a stop seen only in the log, a stop at the last step, another failure, and missing or garbled steps.
- The three kept steps (the model fit, the DAC sweep, the deserialiser's power-up case) repeat one shape: take the lock, copy a complete entry or make it and keep it. Each checks its own output differently, so they were left as they are; a helper in mazlib/cache.py taking the step's maker and its check would hold that shape once.
- The step retries at fast_hot are a fix at the simulator's depth for a stop at the level-shift followers (xqs) of cml_to_cmos, behind the 0.8 kohm collector resistor that keeps their VCE under 1.4 V: both the lane (the clk2 converter, as the dividers start) and the converter bench (xc1, as its inputs start) stop there with NaN in the device's self-heating at 5 ps. Whether that follower saturates on its edges at fast_hot, which a diode or a smaller resistor with a lower collector node would avoid, was not checked; it goes with the collector-resistor open points in doc/notes/avalanche.md.

# Third round

This round took the cuts that the second round left to try and that keep every figure. It changed no circuit, row, corner, sample or bit count. Every figure below is a schematic figure from one run each on this machine, on the circuits of the second round's CI, with other runs beside it (a load of 6 to 8 on 8 cores), so CPU seconds are compared through time points and iterations, which do not move with the load.

## Breakpoints of the strike run

The strike run kept every breakpoint of its photocurrent and clock, since without them its runs stopped 90 ps (slow_hot, photocurrent) and 136 ps (typical, clock) after the fourth strike. Both sources are now split as the lane's clock is: a PWL source carries the wave's corners inside windows, and a behavioural source in series carries the rest (benches/mazlib/sources.py, which the lane's clock now uses too). The windows are the start, up to the first period start after t_data, and each strike from two bits before its onset to sixteen after it, widened to bit centres for the photocurrent and to period starts for the clock. tests/test_lane_bench.py and tests/test_sources.py check that the two sources sum to the wave, that the PWL source has corners only inside its windows and that no source repeats a time point. The PRBS run's stimulus is unchanged.

| strike run, 232 bits, 5 ps | time points a bit, before and after | iterations a bit, before and after | cpu_s, CI before and this run |
|---|---|---|---|
| typical | 33.5, 25.9 | 125.7, 104.8 | 804, 668 |
| slow_hot | 33.0, 25.8 | 117.5, 97.8 | 743, 620 |
| slow_cold | 33.6, 26.0 | 157.4, 130.5 | 940, 789 |

Every run passed at 5 ps and printed exactly the figures of the second round's CI: 0 voted errors, four upset places, upsets of 3, 1, 1 and 3 decisions at typical (7, 1, 1, 5 at slow_hot and 4, 1, 1, 3 at slow_cold) and recoveries of 3, 14 and 6 UI.

## Verilator build

The code search of each lane corner, the logic bench and the find_codes tests built the same Verilator bench from the same sources, about 30 CPU s each. The build is now kept under build/cache, named by a hash of Verilator's version, the build's flags and every source it compiles (benches/logic.py), and the others copy the binary. A patched source, as in the planted fault checker_lock_stuck, gives another name and a build of its own. tests/test_cache.py checks the reuse, a rebuild for other sources and that a failed build keeps nothing.

## Tried and dropped

- The model fit's two transistor eye decks with their photocurrent from a behavioural source and their clock from a PWL source through the start in series with a behavioural one. At typical (`benches/model_fit.py --no-cache`) they took 2465 and 2462 time points against 3738, and 9868 and 10078 iterations against 13112 and 13306, with the transistor eyes at 30 and 100 µApp 156.9 and 266.1 mV against 157.2 and 266.4, and the same codes from the logic (`make codes`). In a clean-clone CI of that revision (600cb8f) the slow_hot eyes came out 69.5 and 199.7 mV against 72.5 and 204.2, and the fit's eye check there moved from 11.43% to 16.11% against the specification's 20% (slow_cold 9.00% to 9.80%, fast_cold 12.92% to 13.16%). The transistor eye is the reference that the model is judged against, and the longer steps took up to 4% off it at slow_hot, as they took 5% off the front-end eye bench's eye (below), so the decks keep their PWL and pulse sources. It would have saved about 4 CPU minutes a run.
- The front-end eye bench with behavioural photocurrent and clock after the clock's first two periods: at slow_hot it took 3779 time points against 6745, but the eye came out 194.5 mVppd and 0.845 UI against 204.6 mVppd and 0.887 UI. That bench's figure is the one the eye rows read, and 5% of its height is not a cost to trade, so it keeps its PWL and pulse sources. Whether the loss comes from interpolating the eye between fewer time points or from integrating over longer steps was not isolated.
- The trim bench with the same sources: its quiet runs took 320 time points against 394 to 403, but the PRBS run at code 64 stopped with a time step too small 0.77 ns in, at the odd DAC's fixed sink (xsr.xdaco.xcfix.xqsink). It keeps its sources.
- The offset deck's start at samples 7, 9, 13 and 19: a dynamic gmin factor of 2, 3 or 30, and skipping the plain Newton iteration (noopiter), all end in true gmin stepping as before (an `op` of sample 7's deck alone). The plain iteration of those samples fails with NaN in VBIC's temperature limiting.

## Clean-clone CI of this round

CI ran twice on a clean clone in this round. The first, of 600cb8f, still had the model fit's eye decks on behavioural sources (Tried and dropped); it ended SIGNOFF OPEN with exit 0 in 2242 s and took 239.4 CPU minutes (237.4 user, 2.1 system). The second, of 00e2a4b, this round's code with those decks as before, ended SIGNOFF OPEN with exit 0 (569 tests passed in 148 s of wall time; spec 46 of 54 items, the open ones all on the pending list; faults 4 of 4; lock passed) in 2366 s on 8 cores and took 263.5 CPU minutes (261.5 user, 2.0 system):

| bench | runs | CPU minutes, 00e2a4b | largest run (CPU s) | 600cb8f | second round (6308738) |
|---|---|---|---|---|---|
| lane, with the model fits and at typical the deserialiser's power-up case | 5 | 108.6 | 1461 (typical) | 90.9 | 131.8 |
| strike, all three at 5 ps | 3 | 34.6 | 780 (slow_cold) | 27.2 | 45.1 |
| deserialiser | 5 | 31.5 | 532 (fast_cold) | 27.5 | 36.6 |
| offset | 20 | 26.8 | 227 (sample 19); samples 7, 9, 13 and 19 took 202 to 227, the rest 41 to 62 | 31.3 | 39.1 |
| converter | 5 | 16.0 | 250 (fast_cold) | 14.2 | 18.6 |
| cold start | 5 | 8.2 | 102 | 7.0 | 9.9 |
| trim | 1 | 5.6 | 333 | 5.9 | 6.3 |
| eye, noise, afe_op | 9 | 3.7 | | 2.8 | 4.6 |
| model, DAC (copied) | 10 | 0.3 | | 0.3 | 0.4 |
| whole run (bash time) | | 263.5 | | 239.4 | 323.3 |

Both runs met every row met before, with the same figures as the second round's CI (values.csv of 00e2a4b and 6308738 are identical): the lane's errors, codes, eyes and model errors at all five corners (262.2 mVppd and 2.89% at typical, 197.9 mVppd and 10.91% at slow_hot), the strike run's upsets and recoveries, the energy (21.57 pJ/bit), the eye bench's 204.56 and 304.8 mVppd and the offset samples. The model bench's eye check of 00e2a4b is back at 11.11% (typical) to 12.92% (fast_cold), with 11.43% at slow_hot.

The sums move with the machine's other load more than with this round's cuts. The lane's PRBS transient at typical, with the same stimulus, 14.7 time points and 73.1 iterations a bit in all three runs, took 675, 429 and 616 CPU s, and benches whose code did not change (the deserialiser, the converter, the cold start) took 24% to 29% less in the run of 600cb8f and 14% to 17% less in that of 00e2a4b than in the second round's. Measured by iterations, this round's own cuts are about 10 CPU minutes of the second round's run: about 8 in the strike runs (17% to 20% fewer iterations a bit, which in CI took the strike's ngspice time at typical from 957 to 796 CPU s) and about 2.5 in the Verilator builds.

## Review of this round

Read again as at a design review, beside the stimulus files of the CI run:

- The strike run's clock windows end at period starts computed from t_clock, while the clock's corners are summed period by period, and the two differed by a rounding. The split then kept both the window's edge and the corner beside it, so the clock's PWL and behavioural sources each repeated a time point three or four times. The sum was the same wave and ngspice accepted it, but a PWL source with a repeated time is at ngspice's mercy. A corner within a femtosecond of a window's edge is now taken as that edge; the strike stimulus has the same wave with four points fewer, and the PRBS stimulus is unchanged. The lane's split before this round had a tolerance of its own for the same reason, which the shared split had lost.
- clock_lines could still write the clock as PWL sources alone, as the strike run once had it. No run asks for that now, so the branch and its test were dropped.

## CI after the review

CI on a clean clone of 32c775c, with the review's change to the strike run's clock sources, ended SIGNOFF OPEN with exit 0 (569 tests passed in 135 s; spec 46 of 54 items, the open ones all on the pending list; faults 4 of 4; lock passed) in 2358 s on 8 cores and took 264.9 CPU minutes (262.9 user, 2.0 system). Its values.csv is identical to that of 00e2a4b, and the strike runs took the same time points and iterations a bit with the same upsets and recoveries. By bench: the lane 103.7 CPU minutes (1381 CPU s at typical, the largest run), the deserialiser 33.1, the strike runs 32.5, the offset samples 30.2, the converter 16.0, the cold starts 10.4, the trim bench 5.2, the eye, noise and afe_op benches 3.8.

## Where the bar stands

This is the third recorded round on the 200 CPU minute bar: 346 CPU minutes after the first, 329.8 and 323.3 after the second, and 263.5 and 264.9 after this one (239.4 for 600cb8f, whose model fit change was dropped), with the machine's own load moving each sum by a fifth or more. The benches that the rows ask for, at the steps that their edges need, took about 201 CPU minutes in the run of 00e2a4b on their own: the lane's 336 bits at five corners with its fits (108.6), the strike's 232 bits at three (34.6), the deserialiser's 18 words at five (31.5) and the twenty offset samples (26.8). With the converter, the cold starts, the trim bench, the unit tests and the planted faults the whole run comes to 264 minutes, and the drawn front end's extracted netlist, its DRC and LVS and the logic's flow are still to be added. On 2 cores that is over two hours, beyond the 120 minutes in which CI must end. What is left to try is the same list as before, less what this round took: a kept operating point for the offset samples that need true gmin stepping (about 11 CPU minutes in this run) and a CI run with `signoff run -j 2` to measure a 2-core machine without the contention of eight jobs. ci_two_cores stays on the pending list with the measured sum.

# Without kept results

The kept results of the second and third rounds were removed, because a bench's figure must come from its own run in whatever order and copy the sign-off runs it (design review D6). The lane now makes its own model fit (`--for-lane`, without the model bench's transistor eye check, which the lane does not read), the model bench its own full fit, the fit and the DAC bench each sweep the DAC, the deserialiser bench and the lane at typical each run the power-up case, and every bench that uses the logic's Verilator model builds it in its own run folder (about 40 CPU s a build). The voter bench (46 to 72 CPU s a corner) and the safe-operating-area readout of every lane, eye and front-end run were added in the same change.

The clean-clone CI of 7bd0ecf ran its sign-off rows in 3298 s on 8 cores; the whole run, with the unit tests and the four planted faults (all caught), took 3976 s and 455.4 CPU minutes (452.3 user, 3.2 system, from bash `time`), and ended SIGNOFF FAIL on the voter bench at fast_cold alone (see the voter note). The rows' benches took 410.1 CPU minutes by their own cpu_s (the DAC, logic and power-up benches print none), against 264.9 for the whole of the CI with the kept results, so ci_two_cores stays open. No further round of cuts was made.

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

The largest runs were the lane at slow_hot (3080 CPU s, whose 5 ps and 4 ps runs stopped at 1.21 ns before the 2 ps run passed), at typical (2382 CPU s with a 4 ps retry and the deserialiser's power-up case) and at fast_hot (2279 CPU s), and the strike run at slow_hot (2262 CPU s). The strike runs rose from 32.5 to 77.0 CPU minutes and the lane from 103.7 to 187.3. Each transistor run now saves and reduces every HBT's collector, base and emitter and its gm for the SOA readout (about 700 devices), and three lanes needed step retries in this run; the share of each was not measured apart.
