# Crossed corners

The five locked corners move every library of the kit, the temperature and both supplies together. Three crossed corners pull them apart, so that you can see a block that depends on the ratio of two libraries, or on a fast device with little supply. They are for design runs only. The sign-off configuration and its limits never name them, and the five locked corners give exactly what they gave before.

| corner | MOS (lv and hv), diodes | HBT | resistors, capacitors | temperature | vcc, vdd |
|---|---|---|---|---|---|
| fast_hot_low | mos_ff, dio_ff | hbt_bcs | res_bcs, cap_bcs | 125 °C | 2.375 V, 1.14 V |
| rc_slow_dev_fast | mos_ff, dio_ff | hbt_bcs | res_wcs, cap_wcs | 27 °C | 2.5 V, 1.2 V |
| rc_fast_dev_slow | mos_ss, dio_ss | hbt_wcs | res_bcs, cap_bcs | 27 °C | 2.5 V, 1.2 V |

Slow devices with low supplies at the cold end is the locked slow_cold corner itself, so it has no crossed twin. The two RC corners run at 27 °C and typical supplies, so that they show the skew between passives and devices alone. Their worst temperature differs from block to block (the converter window is narrowest at the cold corners, and the lane's operating point is hardest at the hot ones), and no RC corner was run at either end of the temperature range.

In the kit, res_wcs raises the sheet resistance of rppd from 260 Ω to 286 Ω (rsil 7.0 Ω to 7.98 Ω, rhigh 1360 Ω to 1700 Ω) and res_bcs lowers it to 234 Ω. cap_wcs and cap_bcs scale the MIM capacitance by 1.1 and 0.9.

## Running a block at a crossed corner

benches/corner_header.sh writes the header for the three names as for the locked ones, and the command benches accept them through the library's list of crossed corners (CROSSED_CORNERS beside CORNERS). Run a command bench as for any corner:

```
python3 benches/dac.py --corner rc_slow_dev_fast --rundir build/dac_rc_slow_dev_fast
```

The unit benches run as their notes describe. You write the header into the run folder as corner.sp (and as header.sp for the sampler bench), add circuits.sp where the deck asks for it, and run the deck there with benches/spice_run.sh. A run folder two levels below the top of the repository (build/NAME) keeps the decks' relative includes of circuits/ working.

## Results

Every figure below is a schematic figure from one ngspice 45 run of the block's shortest bench at each crossed corner, one thread a run, with three runs at a time. The runs were made on the circuits with a collector resistor or diode on every HBT whose base is fed from a high impedance, and with the post-amplifiers' collector resistors bypassed, as Collector-emitter voltage of the HBTs describes them. The locked-corner columns are kept from the runs on the circuits before those resistors. Each gives the range over the five locked corners as recorded then in the block's note, or from a rerun where one is named. A figure marked as from a copy of the deck comes from the bench's own deck, run again in its run folder with the one change that is named.

### Threshold DAC

| figure | row | locked corners | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| reach below zero (mV) | at least 80 | 93.0 to 113.0 | 94.4 | 111.7 | 93.3 |
| reach above zero (mV) | at least 80 | 92.1 to 111.5 | 93.3 | 110.4 | 92.2 |
| largest step (mV) | at most 2 | 1.468 to 1.809 | 1.485 | 1.758 | 1.471 |
| smallest step (mV) | at least 0 | 1.364 to 1.719 | 1.417 | 1.673 | 1.395 |

The DAC's reach follows the resistors. rc_fast_dev_slow gives the smallest reach, level with fast_cold, and rc_slow_dev_fast the largest step, below slow_hot's 1.809 mV. Every figure lies within 0.1 mV of the runs on the earlier circuits (within 0.003 mV for the steps), and every row is met.

### Front end

| figure | row | locked corners | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| smallest HBT tail VCE (V) | at least 0.3 | 0.362 (slow_cold) to 0.690 | 0.579 | 0.558 | 0.471 |
| residual offset at the sampler inputs (mV) | at most 10 | 0.509 to 1.157 | 0.869 | 1.061 | 0.585 |
| sampler-input eye height, 100 µApp (mVppd) | at least 120 (binds at the slow corners) | 166 (fast_hot, rerun) to 301 | stopped at 0.80 ns, 162.8 from a copy with a 2 ps step | stopped at 1.30 ns, 309.2 from a copy with a 2 ps step | 200.8 |
| sampler-input eye width (UI) | at least 0.55 (binds at the slow corners) | 0.87 to 0.895 | 0.904 from the same copy | 0.904 from the same copy | 0.914 |
| input-referred noise to 12 GHz (µA rms) | at most 1.5 (binds at the slow corners) | 0.68 to 0.85 | 0.827 | 0.725 | 0.938 |

The op bench now reads 43 HBT tails and sinks, the samplers' emitter sinks and the DAC unit sinks among them, where the locked-corner column covers the eight tails of the TIA and the post-amplifiers. At every crossed corner the smallest is the odd DAC's unit sink xdaco.xs1.xqsink, so the crossed figures lie below those of the earlier runs (0.624 V, 0.639 V and 0.644 V) and can't be compared with the locked column. For the same 43 devices, Front-end design notes, Tails and sinks, gives 0.3163 V at slow_cold and 0.5182 V at typical. The eye and noise figures at the locked corners are those recorded for typical, slow_hot and slow_cold.

At fast_hot_low and rc_slow_dev_fast the eye bench stops with "timestep too small" (see Failures and misses), and the eye given there comes from a copy of its deck with a 2 ps largest step in place of 5 ps. At slow_hot and slow_cold a 2 ps step moved the eye by 0.11% at most (Front-end design notes, Eye cost). The same copy at fast_hot gave 166.7 mVppd and 0.917 UI, so fast_hot_low's low eye comes mostly from the fast libraries at 125 °C, and the low supplies take a further 4 mVppd. rc_fast_dev_slow has the highest noise of any corner run, 0.938 µA rms against the 0.85 µA rms recorded at typical.

### Clock buffer, divider and bias

| figure | typical rerun | locked corners (note) | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| buffer swing at 8 GHz (mVppd) | 652 | 600 to 677 | 591 | 705 | 595 |
| buffer delay (ps) | 9.3 | 7.4 to 11.9 | 9.1 | 8.7 | 10.0 |
| buffer current (mA) | 3.95 | 3.91 to 4.00 | 3.93 | 3.97 | 3.92 |
| divider swing at 8 GHz (mVppd) | 427 | 482 to 578 | 441 | 459 | 408 |
| divider current (mA) | 2.18 | 2.52 to 2.89 | 2.44 | 2.14 | 2.27 |
| divider clock to output at 8 GHz (ps) | 12.8 | 7.3 to 11.7 | 8.5 | 70.2 | 14.2 |
| divides by two at 2, 8, 9.6, 16 and 32 GHz | yes | yes | yes | yes | yes |
| reset recovery, bracketed at eight phases (ps) | 106 to 122 | 59 to 157 | 106 to 122 | 28 to 43 | above 138 |
| bias branch current, 0.3 V to vcc − 0.6 V (µA) | | 50.08 to 50.24 | 50.15 to 50.22 | 50.16 to 50.18 | 50.14 to 50.16 |
| bias output resistance (MΩ) | | 16 to 135 | 20 | 76 | 64 |
| iref pin (V) | | 2.01 to 2.30 | 1.95 | 2.13 | 2.14 |
| bias supply current (mA) | | 2.81 | 2.81 | 2.81 | 2.81 |
| neighbour branch under a 100 fC strike (µA) | | at most 0.9 | 0.80 | 0.63 | 0.78 |

The clock and bias benches gave every figure of the runs on the earlier circuits again, to the printed digits, at typical and at each crossed corner. The clock bench at typical does not give the divider figures of the table in Clock buffer, divider and bias, Results (427 mVppd, 2.18 mA and 12.8 ps against 521 mVppd, 2.69 mA and 9.9 ps, and a later reset recovery), so the crossed corners are compared with the typical rerun. The bias bench was not rerun at a locked corner. The reset recovery is read here as the longest release-to-edge time that missed the first falling clock edge and the shortest that caught it. At rc_fast_dev_slow no release caught its first edge, and the release 13 ps before an edge also missed the next one, 138 ps after the release, so the recovery there is above 138 ps.

### Voter and demultiplexer

| figure | row or reference | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|
| voter errors, six cases | 0 | 0 | 0 | 0 |
| voter smallest swing at a bit centre (mV) | at least 200 (CML-C), with 252 at typical and 213 at fast_hot recorded | 203.2 | 282.7 | 215.9 |
| voter largest delay (ps) | | 8.3 | 8.7 | 9.7 |
| voter tail VCE, buffer tail xqtbuf VCE at the operating point (V) | at most 1.4 (base fed from a high impedance) | 1.04, 1.00 | 0.95, 0.90 | 1.08, 1.03 |
| demux2 errors, 8 and 4 GHz cells | 0 | 0, 0 | 0, 0 | 0, 0 |
| demux2 swing, 8 and 4 GHz cells (mV) | at least 200 (CML-C) | 235.9, 220.3 | 290.9, 270.8 | 233.0, 217.3 |
| demux2 clock to output, 8 and 4 GHz cells (ps) | | 7.0, 11.2 | 6.7, 10.8 | 8.1, 12.3 |
| demux2 clock tail VCE (V) | | 0.71 | 0.66 | 0.62 |

The CML-C minimum is the one in Block interfaces, Signal classes, and the recorded voter swings are those of Bias of the voter and the demultiplexer, Voter swing under the real demultiplexer load. The demultiplexer bench ran without its setup and hold sweep. The voter's tails sit 0.09 V to 0.12 V lower than in the earlier runs (1.13 V, 1.07 V and 1.17 V). The buffer tail's figure is the voltage across xqtbuf alone, v(xdut.ctbuf) − v(xdut.etbuf), from a copy of the deck that runs only its operating point. The bench's own vce_buffer_tail was read from ebuf to etbuf, which with the 360 Ω collector resistor xrctbuf gave 1.51 V, 1.53 V and 1.53 V in these runs; it now reads the device alone (Failures and misses).

### Sampler

| figure | typical, fast_hot, slow_cold (note) | slow_hot, fast_cold (rerun) | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| bits checked, errors | 36, 0 | 36, 0 | 36, 0 | no operating point, 36, 0 with rshunt = 1e9 | 36, 0 |
| output swing at mid-bit (V) | 0.240 to 0.280 | 0.274, 0.250 | 0.244 | 0.292 with rshunt = 1e9 | 0.245 |
| clock to output (ps) | 8.0 to 9.3 | 10.3, 6.7 | 7.7 | 7.6 with rshunt = 1e9 | 8.9 |
| aperture estimate (ps) | 4.0 to 6.8 | 6.8, 4.0 | 6.8 | 5.3 with rshunt = 1e9 | 5.2 |

The rc_slow_dev_fast figures come from a copy of the deck with `.option rshunt=1e9` added (see Failures and misses).

### Converter

| figure | row | locked corners | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| window margin (mV) | at least 100 | 42.0 (slow_cold) to 155.3 | 120.5 | 88.0 | 48.3 |
| data window (mV) | | | 448 to 729 | 416 to 719 | 549 to 707 |
| clock window (mV) | | | 466 to 737 | 430 to 716 | 554 to 712 |
| stage common mode, data and clk2 (mV) | | | 609, 616 | 618, 628 | 598, 602 |
| lv device above vdd (mV) | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 |
| duty error (%) | at most 10 | 1.37 to 3.56 | 2.24 | 3.90 | 2.80 |
| reference start error (%) | | 0.04 to 0.34 | 0.26 | 0.11 | 0.11 |

At fast_hot_low the 5 ps run stopped 0.15 ns after the inputs start, at the data converter's level-shift follower xc1.xpath.xqs, as at fast_hot (Collector-emitter voltage of the HBTs, Open points), and the bench ran it again with a 2 ps largest step. Every window edge and common mode lies within 2 mV of the runs on the earlier circuits, and every duty error within 0.05 points.

### Deserialiser

The deserialiser ran the power-up case with its full 18 words (303 bits sent) at each crossed corner, with `--case power_up`. It meets both rows at all three, and the latency search found 13 bits at each, as at typical and the fast corners.

| figure | row | locked corners (18 words) | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 |
| bits compared | at least 256 | 258 to 259 | 259 | 259 | 259 |
| energy (pJ/bit) | | 0.610 to 0.824 | 0.670 | 0.736 | 0.673 |

### Lane

The transistor lane ran once at fast_hot_low with `benches/lane.py --corner fast_hot_low --bits 130 --code 64`, every code at 64 and no model fit, with the hot-corner start (Lane operating point, Hot corners). Its 5 ps run stopped 1.15 ns in, at the clk2 converter's level-shift follower xqs as at fast_hot, and the bench ran it again with a 4 ps largest step, which passed.

| figure | row | fast_hot (signoff sim) | fast_hot_low |
|---|---|---|---|
| start: block references, bias branches (%) | at most 2 | 0.41, 0.44 | 0.38, 0.43 |
| start: residual (mV) | at most 10 | 1.19 | 0.89 |
| start: TIA reference, offset integrators (mV) | at most 5 | 0.21 (TIA reference) | 0.75 (offset integrators) |
| bit errors, bits compared | 0 | 0 in 285 | 0 in 85 |
| sampler-input eye (mVppd, UI) | | 162.7, 0.943 | 158.8, 0.927 |
| demultiplexer margins (of the bit) | at least 0.2 | 0.494, 0.443 | 0.492, 0.443 |
| clk2 setup and hold (ps) | at least 50 | 227.7, 254.8 | 229.9, 246.6 |
| energy (pJ/bit) | at most 32 | 23.77 | not printed |
| CPU s a bit | | 2.38 | 2.17 |

The bench now checks each offset loop's integrator against the closed front-end solve in place of the TIA reference, and it prints energy figures only at typical, where the energy row binds. Its CPU seconds a bit are ngspice's own figure, which is wall time on this machine, and the whole bench took 416 CPU s. At the operating point the largest collector-emitter voltage of an HBT with a high-impedance base was 1.088 V (the clk2 converter's level-shift follower xqs), and of any npn13G2 1.662 V (xsra.xtia.xq2), against the limits of 1.4 V and 2.6 V.

### Cost

CPU seconds (user and system) of each run, one thread, three runs at a time on a machine shared with other work.

| bench | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|
| dac.py | 83 | 74 | 74 |
| frontend.py op, eye, noise | 10, 15 (stopped), 11 | 7, 17 (stopped), 9 | 8, 62, 11 |
| eye deck with a 2 ps step (copy) | 153 | 133 | |
| converter_op.py | 262 | 152 | 164 |
| clock_tb.sp, bias_tb.sp | 178, 8 | 145, 8 | 161, 9 |
| voter_tb.sp, demux2_tb.sp | 140, 69 | 147, 52 | 134, 58 |
| sampler_tb.sp | 40 | 15 (failed), 40 with rshunt = 1e9 | 35 |
| deser.py, power-up case, 18 words | 467 | 544 | 423 |
| lane.py | 416 | | |

The clock bench at typical took 153 s, and the eye bench at fast_hot 15 s (stopped) and its copy with a 2 ps step 144 s. The unit decks took about twice the CPU seconds recorded for the earlier circuits, at nearly the same figures. A demux2 run at fast_hot_low repeated with no other run of this set beside it took 74 s against 69 s, so the parallel runs do not explain the rise, and its cause was not found.

## Failures and misses

No block is redesigned for these corners. Each finding below stands as a listed item. Every finding of the runs on the earlier circuits still holds, with the figures below, and two are new (the eye bench's stop and the voter bench's buffer tail reading).

| corner | block, bench | finding | cause |
|---|---|---|---|
| rc_slow_dev_fast | converter, converter_op | window margin 88.0 mV against the row's 100 mV | The nearest edge is the clock window's upper edge (715.8 mV against a stage common mode of 628 mV), as at the slow corners. Against typical, the windows' lower edges move 52 mV to 60 mV down and their upper edges 13 mV to 28 mV down, while the common mode, which the replica loop sets, rises by 12 mV to 13 mV. The row is already open at slow_hot and slow_cold. The mechanism inside the chain was not isolated. |
| rc_fast_dev_slow | converter, converter_op | window margin 48.3 mV against the row's 100 mV | The nearest edge is the data window's lower edge (549.2 mV against a stage common mode of 597.5 mV). The data window is 157 mV wide against 256 mV at typical. The swing at the chain's input is smaller with the res_bcs loads (stage_side_mv 262 against 292 at typical), and the inverters are slow. The mechanism inside the chain was not isolated. |
| rc_slow_dev_fast | sampler, sampler_tb.sp | no operating point: dynamic and true gmin stepping, source stepping and the transient operating point fail, at the input follower xfp | The bench's DC solve, not the circuit. The same deck with `.option rshunt=1e9` added completes true gmin stepping and checks 36 bits without error (margin 0.292 V, clock to output 7.6 ps, aperture 5.3 ps). On the earlier circuits itl1 = 1000 alone did not help and rshunt = 1e9 alone did. The bench was not changed, because the option puts 1 GΩ from every node to ground at every corner. The sampler bench passes at all five locked corners (three recorded in its note, slow_hot and fast_cold run on the earlier circuits). |
| rc_slow_dev_fast | divider, clock_tb.sp | first divider edge after reset 70.2 ps after the first falling clock edge at 8 GHz (33.7 ps at 9.6 GHz, 38.2 ps at 16 GHz), against 7.3 ps to 14.2 ps at the other corners | The first falling clock edge came 58.6 ps after the release of rst. At this corner the latch is released early enough to take that edge (recovery 28 ps to 43 ps) but resolves slowly from near balance, the effect that Clock buffer, divider and bias, Results describes at 9.6 GHz and 16 GHz, here longer than the 40 ps recorded there. The divider divides by two at every frequency once running. No row covers it. |
| fast_hot_low | voter, voter_tb.sp | smallest swing 203.2 mV, 3 mV above the CML-C minimum | Low vcc with res_bcs loads at 125 °C. It is below the 213 mV recorded at fast_hot, the lowest locked figure. |
| fast_hot_low | front end, frontend.py eye | eye height 162.8 mVppd from a copy with a 2 ps step, the lowest of the corners run (fast_hot gave 166.7 mVppd the same way) | Mostly the fast libraries at 125 °C, and 4 mVppd more from the low supplies. The eye rows bind at the slow corners only, and 162.8 mVppd is above their 120 mVppd. |
| fast_hot_low, rc_slow_dev_fast (and fast_hot) | front end, frontend.py eye | the transient stops with "timestep too small" at the odd DAC's fixed unit sink xdaco.xcfix.xqsink, 0.80 ns in at fast_hot_low and fast_hot and 1.30 ns in at rc_slow_dev_fast, so the bench gives no eye | The eye deck's step control (5 ps largest step, trtol = 20) at the corners with fast devices, the same stop that Front-end design notes, Eye at typical, records at typical with trtol = 40. The operating point is reached, and a copy of the deck with a 2 ps largest step runs to its end at all three. trtol = 7 with 5 ps passed at fast_hot_low (162.2 mVppd, 0.906 UI) and stopped 0.99 ns in at rc_slow_dev_fast. rc_fast_dev_slow runs with the bench as it is. The bench was not changed. |
| every corner run | voter, voter_tb.sp | the bench's buffer tail VCE (vce_buffer_tail) read 1.51 V to 1.53 V, above the 1.4 V for a base fed from a high impedance | The bench read it from ebuf to etbuf, across xqtbuf and its 360 Ω collector resistor xrctbuf. xqtbuf itself sits at 0.90 V to 1.03 V (copy of the deck, operating point only). The bench now reads v(xdut.ctbuf) − v(xdut.etbuf), the device alone, which gives 0.969 V at typical. |
| every corner run | clock_tb.sp | the release runs at phases 2 and 6 (of 0 to 7) end with "timestep too small" at 1.8 ns, the stop time, at xdiv.xqda1 and xqda2 at fast_hot_low and at xbufnext.xq1 and xq2 elsewhere | A property of the bench. It also happens at typical, and the measures before the stop are read. ngspice prints the message ahead of its own run's figures, and a run with its output and errors in one log shows phases 2 and 6 at fast_hot_low and typical, where the earlier version of this note named phases 1 and 5. |

## Not run

The strike bench, the model fit, the budget and the offset bench over mismatch samples were not run at any crossed corner, and the lane only at fast_hot_low, with 85 bits compared and every code at 64. Their runs are far longer than a block bench. The deserialiser's ring-recovery and bad-ring cases were not run at any crossed corner. The demultiplexer bench ran without its setup and hold sweep. The front end's ac mode was not run. No RC corner was run at -40 °C or 125 °C, nor with low or high supplies. Of the locked corners only typical (clock bench) and fast_hot (eye bench and its 2 ps copy) were run on these circuits, so the other locked-corner references are the earlier runs' and the notes' figures.
