# Lane operating point

## What failed

Every block reaches its operating point in its own unit bench, but the assembled lane (circuits/lane.sp with three sub-receivers, the package model and the eight deserialisers, as benches/lane.py writes it) does not. At typical, ngspice's direct iteration, dynamic gmin stepping, true gmin stepping and source stepping all fail, and the transient operating point that follows did not finish within 15 CPU minutes. The message "The temperature limiting function received NaN" is printed in the first iteration. Because every transient must start at the operating point (the offset loop has a 1 MHz corner), the lane bench gives no figure, and every row it measures stays in signoff/pending.

The smallest failing deck is one `demux2` (scale 1) with ideal sources and an ideal 50 µA into its `ibias` pin.

## Cause found so far

The first Newton iteration starts with every node at 0 V. A bias input is the drain of an NMOS diode or the collector of an HBT reference, and at 0 V that device conducts almost nothing, so the current source driving the pin sees little more than gmin. The first solution puts the pin at a very large voltage, the devices driven from it carry huge currents on the next iteration, and the HBT self-heating node receives NaN. Each restart begins from the same state and fails the same way. A second source is likely: every HBT starts near its critical base-emitter voltage and drives tens of milliamperes into any collector node fed only by a current source (`nref` in `demux2` and `voter`).

| deck (typical) | result |
| --- | --- |
| `demux2` with an ideal 50 µA into `ibias` | every DC method fails |
| the same with 1 MΩ across the source, as in its unit bench | converges by true gmin stepping |
| the same with `.option rshunt=1e9` | converges, but two held latches sit at their metastable point (outputs equal within 0.2 mV) |
| the same with `.nodeset` on every node | converges in the direct iteration |
| the bias block with each branch loaded by its block's input device | converges in about 1 s |
| whole lane, plain | all DC methods fail, transient operating point stopped at 15 CPU minutes |
| whole lane, `.option rshunt=1e9` | all DC methods fail, transient operating point stopped at 10 CPU minutes |
| whole lane, `rshunt=1e9` and 1 MΩ across every bias branch | true gmin stepping still running after 10 CPU minutes, stopped |
| whole lane with bias-branch nodesets from the pre-pass above | NaN still printed, stopped unfinished |

No block was found with a node that has no DC path.

## Nodesets from block solutions

benches/mazlib/operating.py solves every block of the lane deck alone in its lane context and returns a `.nodeset` line for every node of the lane. The lane and sub-receiver subcircuits are expanded, so the blocks are the leaf cells (the TIA, each post-amplifier, each sampler, each demultiplexer and so on), and the input pad is left out because it only holds ESD diodes. Supplies are ideal sources, each bias pin gets an ideal 50 µA with 1 MΩ across it, and every other input is held by a source at the level its driver reached in an earlier solve. The offset loop is broken at `corr`, which the TIA sees as a current of half the photocurrent, because that balances its half-scale replica. The bias block is solved last with its outputs held at the levels its loads took. Every held latch starts its block solve from a nodeset with qp at vcc and qn 0.25 V below it. Blocks with the same cell, parameters and port levels are solved once and copied, so the full lane needs 20 block solves.

| deck (typical) | result |
| --- | --- |
| one sub-receiver as a block, 1 MΩ across its bias sources | every DC method fails, transient operating point fails (timestep too small) after 2.3 CPU minutes |
| the 20 leaf-block decks | all converge, in 16 s together, 14 of them only through gmin stepping |
| whole lane with the 6025 nodesets | no operating point after 5 CPU minutes, stopped |
| lane with the deserialisers replaced by their input inverters, 3120 nodesets | no operating point after 5 CPU minutes, stopped |

The lane bench now writes these nodesets into its deck before every run. With them and `.options itl1=1000 rshunt=1e9` added by hand, the whole lane was still in its direct iteration after 25 minutes at typical, and was stopped there.

A nodeset only holds its node during the first iterations, so a block that needs gmin stepping on its own can still fail the lane's direct iteration from an exact start.

## Next steps

1. Solve each block a second time from its own nodesets and confirm that it converges in the direct iteration, starting with divider2 and clock_buffer, which passed only through gmin stepping.
2. Run the lane with unbuffered output (`stdbuf -o0`) to see which method is running when it stalls, and time one Newton iteration of the whole lane.
3. Replace the eight deserialisers in the lane deck by their input stages, which removes about half of the lane's nodes.

## Transient cost

A supply-ramp transient of the whole lane with `uic` reached 0.74 ns in 8 CPU minutes, with the eight deserialisers and the word divider in the deck. The deserialiser bench alone costs about 1.5 CPU seconds a bit for one deser16, so eight of them would dominate a 336-bit lane run. The lane bench should load clk2 and the lanes with the deserialisers' input stages and book the deserialisers' energy from a separate run of one deser16 and the word divider at the same corner.
