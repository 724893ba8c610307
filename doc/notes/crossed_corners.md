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

Every figure below is a schematic figure from one ngspice 45 run of the block's shortest bench at each crossed corner, one thread a run, with two runs at a time. The locked-corner column gives the range over the five locked corners as recorded in the block's note, unless a rerun on this revision is named.

### Threshold DAC

| figure | row | locked corners | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| reach below zero (mV) | at least 80 | 93.0 to 113.0 | 94.5 | 111.6 | 93.2 |
| reach above zero (mV) | at least 80 | 92.1 to 111.5 | 93.3 | 110.3 | 92.1 |
| largest step (mV) | at most 2 | 1.468 to 1.809 | 1.486 | 1.757 | 1.468 |
| smallest step (mV) | at least 0 | 1.364 to 1.719 | 1.419 | 1.672 | 1.394 |

The DAC's reach follows the resistors. rc_fast_dev_slow gives the smallest reach, level with fast_cold, and rc_slow_dev_fast the largest step, below slow_hot's 1.809 mV. Every row is met.

### Front end

| figure | row | locked corners | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| smallest HBT tail VCE (V) | at least 0.3 | 0.362 (slow_cold) to 0.690 | 0.624 | 0.639 | 0.644 |
| residual offset at the sampler inputs (mV) | at most 10 | 0.509 to 1.157 | 0.916 | 1.075 | 0.604 |
| sampler-input eye height, 100 µApp (mVppd) | at least 120 (binds at the slow corners) | 166 (fast_hot, rerun) to 301 | 161.3 | 307.5 | 198.7 |
| sampler-input eye width (UI) | at least 0.55 (binds at the slow corners) | 0.87 to 0.895 | 0.883 | 0.895 | 0.883 |
| input-referred noise to 12 GHz (µA rms) | at most 1.5 (binds at the slow corners) | 0.68 to 0.85 | 0.854 | 0.743 | 0.970 |

The operating-point figures at the locked corners are from a rerun of the op bench at all five on this revision, which repeats the project's recorded worst figures (0.36 V at slow_cold, 1.16 mV at fast_hot). The eye and noise figures at the locked corners are those recorded for typical, slow_hot and slow_cold. The eye bench was also run at fast_hot for comparison and gave 166.3 mVppd and 0.895 UI, so fast_hot_low's low eye comes mostly from the fast libraries at 125 °C, and the low supplies take a further 5 mVppd. rc_fast_dev_slow has the highest noise of any corner run, 0.970 µA rms against 0.85 µA rms at typical.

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
| reset recovery, bracketed at eight phases (ps) | 106 to 122 | 59 to 157 | 106 to 122 | 28 to 43 | above 122 |
| bias branch current, 0.3 V to vcc − 0.6 V (µA) | | 50.08 to 50.24 | 50.15 to 50.22 | 50.16 to 50.18 | 50.14 to 50.16 |
| bias output resistance (MΩ) | | 16 to 135 | 20 | 76 | 64 |
| iref pin (V) | | 2.01 to 2.30 | 1.95 | 2.13 | 2.14 |
| bias supply current (mA) | | 2.81 | 2.81 | 2.81 | 2.81 |
| neighbour branch under a 100 fC strike (µA) | | at most 0.9 | 0.80 | 0.63 | 0.78 |

The clock bench at typical on this revision does not give the divider figures of the table in Clock buffer, divider and bias, Results (427 mVppd, 2.18 mA and 12.8 ps against 521 mVppd, 2.69 mA and 9.9 ps, and a later reset recovery), so the crossed corners are compared with the typical rerun. The bias bench was not rerun at a locked corner. The reset recovery is read here as the longest release-to-edge time that missed the first falling clock edge and the shortest that caught it.

### Voter and demultiplexer

| figure | row or reference | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|
| voter errors, six cases | 0 | 0 | 0 | 0 |
| voter smallest swing at a bit centre (mV) | at least 200 (CML-C), with 252 at typical and 213 at fast_hot recorded | 204.1 | 284.2 | 215.9 |
| voter largest delay (ps) | | 8.4 | 8.8 | 9.8 |
| voter tail VCE, buffer tail VCE at the operating point (V) | | 1.13, 1.51 | 1.07, 1.53 | 1.17, 1.53 |
| demux2 errors, 8 and 4 GHz cells | 0 | 0, 0 | 0, 0 | 0, 0 |
| demux2 swing, 8 and 4 GHz cells (mV) | at least 200 (CML-C) | 234.8, 218.7 | 289.9, 268.0 | 232.1, 215.8 |
| demux2 clock to output, 8 and 4 GHz cells (ps) | | 7.1, 11.2 | 6.7, 10.8 | 8.2, 12.3 |
| demux2 clock tail VCE (V) | | 0.71 | 0.66 | 0.62 |

The CML-C minimum is the one in Block interfaces, Signal classes, and the recorded voter swings are those of Bias of the voter and the demultiplexer, Voter swing under the real demultiplexer load. The demultiplexer bench ran without its setup and hold sweep.

### Sampler

| figure | typical, fast_hot, slow_cold (note) | slow_hot, fast_cold (rerun) | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| bits checked, errors | 36, 0 | 36, 0 | 36, 0 | no operating point | 36, 0 |
| output swing at mid-bit (V) | 0.240 to 0.280 | 0.274, 0.250 | 0.240 | 0.285 with the options below | 0.241 |
| clock to output (ps) | 8.0 to 9.3 | 10.3, 6.7 | 7.7 | 7.7 with the options below | 8.9 |
| aperture estimate (ps) | 4.0 to 6.8 | 6.8, 4.0 | 6.8 | 5.2 with the options below | 5.1 |

### Converter

| figure | row | locked corners | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| window margin (mV) | at least 100 | 42.0 (slow_cold) to 155.3 | 120.7 | 89.8 | 47.8 |
| data window (mV) | | | 448 to 729 | 415 to 718 | 549 to 707 |
| clock window (mV) | | | 466 to 738 | 430 to 717 | 555 to 714 |
| stage common mode, data and clk2 (mV) | | | 608, 616 | 616, 627 | 597, 603 |
| lv device above vdd (mV) | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 |
| duty error (%) | at most 10 | 1.37 to 3.56 | 2.24 | 3.94 | 2.85 |
| reference start error (%) | | 0.04 to 0.34 | 0.26 | 0.10 | 0.11 |

### Deserialiser

The deserialiser ran the power-up case with 5 words (96 bits sent) at each crossed corner. A 5-word run compares 51 bits, so it cannot meet the bits row by construction. The full 18-word run (303 bits sent) was then made at fast_hot_low and rc_fast_dev_slow, and it meets both rows there.

| figure | row | locked corners (18 words) | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|---|---|
| bit errors, 5 words | 0 | | 0 | 0 | 0 |
| bits compared, 5 words | at least 256 | | 51 | 51 | 51 |
| energy, 5 words (pJ/bit) | | | 0.666 | 0.733 | 0.672 |
| bit errors, 18 words | 0 | 0 | 0 | not run | 0 |
| bits compared, 18 words | at least 256 | 258 to 259 | 259 | not run | 259 |
| energy, 18 words (pJ/bit) | | 0.610 to 0.824 | 0.665 | not run | 0.670 |

### Lane

The transistor lane ran once at fast_hot_low with `benches/lane.py --corner fast_hot_low --bits 130 --code 64`, every code at 64 and no model fit, after the hot-corner start was built (doc/notes/lane_operating_point.md, Hot corners). Its 5 ps run stopped 1.1 ns in, as at fast_hot, and the bench ran it again with a 2 ps largest step.

| figure | row | fast_hot (signoff sim) | fast_hot_low |
|---|---|---|---|
| start: block references, bias branches (%) | at most 2 | 0.41, 0.44 | 0.38, 0.43 |
| start: residual, TIA reference (mV) | at most 10, 5 | 1.19, 0.21 | 0.95, 0.02 |
| bit errors, bits compared | 0 | 0 in 285 | 0 in 85 |
| sampler-input eye (mVppd, UI) | | 162.7, 0.943 | 161.3, 0.936 |
| demultiplexer margins (of the bit) | at least 0.2 | 0.494, 0.443 | 0.495, 0.442 |
| clk2 setup and hold (ps) | at least 50 | 227.7, 254.8 | 229.9, 246.6 |
| energy (pJ/bit) | at most 32 | 23.77 | 20.57 |
| CPU s a bit | | 2.38 | 2.88 |

### Cost

CPU seconds (user and system) of each run, one thread.

| bench | fast_hot_low | rc_slow_dev_fast | rc_fast_dev_slow |
|---|---|---|---|
| dac.py | 55 | 47 | 36 |
| frontend.py op, eye, noise | 3, 94, 3 | 1, 82, 2 | 2, 78, 3 |
| converter_op.py | 223 | 207 | 177 |
| clock_tb.sp, bias_tb.sp | 87, 4 | 74, 5 | 101, 5 |
| voter_tb.sp, demux2_tb.sp | 78, 31 | 70, 34 | 77, 32 |
| sampler_tb.sp | 22 | 8 (failed), 19 with the options below | 17 |
| deser.py, 5 and 18 words | 112, 396 | 107, not run | 92, 387 |

## Failures and misses

No block is redesigned for these corners. Each finding below stands as a listed item.

| corner | block, bench | finding | cause |
|---|---|---|---|
| rc_slow_dev_fast | converter, converter_op | window margin 89.8 mV against the row's 100 mV | The nearest edge is the clock window's upper edge (716.6 mV against a stage common mode of 627 mV), as at the slow corners. Against typical, the windows' lower edges move 52 mV to 61 mV down and their upper edges 14 mV to 27 mV down, while the common mode, which the replica loop sets, rises by 10 mV to 12 mV. The row is already open at slow_hot and slow_cold. The mechanism inside the chain was not isolated. |
| rc_fast_dev_slow | converter, converter_op | window margin 47.8 mV against the row's 100 mV | The nearest edge is the data window's lower edge (549.3 mV against a stage common mode of 597 mV). The data window is 158 mV wide against 256 mV at typical. The swing at the chain's input is smaller with the res_bcs loads (stage_side_mv 262 against 292 at typical), and the inverters are slow. The mechanism inside the chain was not isolated. |
| rc_slow_dev_fast | sampler, sampler_tb.sp | no operating point: gmin and source stepping fail, first at the input follower xfp | The bench's DC solve, not the circuit. The same deck with `.option itl1=1000 rshunt=1e9` added converges and checks 36 bits without error. A rerun of each option alone found that rshunt = 1e9 is the one needed: with it alone true gmin stepping completes and the deck checks 36 bits without error (margin 0.285 V, clock to output 7.65 ps, aperture 5.2 ps), and with itl1 = 1000 alone gmin and source stepping fail as before. The bench was not changed, because the option puts 1 Gohm from every node to ground at every corner. The sampler bench passes at all five locked corners (three recorded in its note, slow_hot and fast_cold run here). |
| rc_slow_dev_fast | divider, clock_tb.sp | first divider edge after reset 70.2 ps after the first falling clock edge at 8 GHz (33.7 ps at 9.6 GHz, 38.2 ps at 16 GHz), against 7.3 ps to 14.2 ps at the other corners | The first falling clock edge came 58.6 ps after the release of rst. At this corner the latch is released early enough to take that edge (recovery 28 ps to 43 ps) but resolves slowly from near balance, the effect that Clock buffer, divider and bias, Results describes at 9.6 GHz and 16 GHz, here longer than the 40 ps recorded there. The divider divides by two at every frequency once running. No row covers it. |
| fast_hot_low | voter, voter_tb.sp | smallest swing 204.1 mV, 4 mV above the CML-C minimum | Low vcc with res_bcs loads at 125 °C. It is below the 213 mV recorded at fast_hot, the lowest locked figure. |
| fast_hot_low | front end, frontend.py eye | eye height 161.3 mVppd, the lowest of the corners run (fast_hot gave 166.3 mVppd) | Mostly the fast libraries at 125 °C, and 5 mVppd more from the low supplies. The eye rows bind at the slow corners only, and 161.3 mVppd is above their 120 mVppd. |
| every corner run | clock_tb.sp | the release runs at phases 1 and 5 end with "timestep too small" at 1.8 ns, the stop time | A property of the bench. It also happens at typical on this revision, and the measures before the stop are read. |

## Not run

The strike bench, the model fit, the budget and the offset bench over mismatch samples were not run at any crossed corner, and the lane only at fast_hot_low, with 85 bits compared and every code at 64. Their runs are far longer than a block bench. The deserialiser's 18-word run was not made at rc_slow_dev_fast, and its bad-ring case was not run at any crossed corner. The demultiplexer bench ran without its setup and hold sweep. The front end's ac mode was not run. No RC corner was run at -40 °C or 125 °C, nor with low or high supplies. The voter, demultiplexer and bias benches were not rerun at any locked corner on this revision, so their locked-corner references are the notes' figures.
