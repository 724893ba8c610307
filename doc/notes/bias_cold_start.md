# Bias references from a cold start

Every block takes a 50 µA branch of the bias block and copies it in a reference of its own, most of them an npn13G2 mirror with a beta helper. The DC solves of the lane show these references at their current, but a part powers up from zero. The bench benches/cold_start.sp starts each block from zero volts at every corner and compares its reference current at the end of the start with a DC solve of the same block.

## How the bench starts a block

Each block sits alone on its own vcc and vdd. Every source of the block ramps linearly from 0 to its full value in 5 ns: the supplies, the held pin levels, the photocurrent and the ideal bias current. The transient starts with uic, so every node begins at 0 V. The bias pin is fed from the block's vcc by an ideal 50 µA source (100 µA into iref for the bias block) with 1 GΩ in parallel, as in the lane's block solves. The pin levels are the lane's DC levels, written relative to vcc so that they follow the corner.

| block | instance | context | devices read | run |
|---|---|---|---|---|
| tia | xtia | 27.85 µA average photocurrent into in, half of it into corr | xqref | 20 ns |
| postamp | xpa1, xpa2 (PA2 parameters) | inputs at vcc − 0.9 V and vcc − 0.95 V | xqref of each | 25 ns |
| offset_loop | xofs | inputs at vcc − 1 V, corr held at 0.84 V | xmref | 100 ns |
| sampler | xse | inputs at vcc − 1 V, clock held at vcc − 0.85 V and vcc − 1.16 V, DAC pins sunk by 160 µA each (code 64) | xms.xbias.xqref | 30 ns |
| sampler_ms | xso | as the sampler, clock held the other way | xbias.xqref | 30 ns |
| threshold_dac | xdac | code 64, outputs held at 0.67 V | xqref | 40 ns |
| voter | xvote | every input high (vcc against vcc − 0.24 V), selects at 0 | xmref, xqref | 40 ns |
| clock_buffer | xckb | input held low (vcc − 0.25 V against vcc) | xmref | 150 ns |
| divider2 | xdiv | rst at vdd, clock held | xmref | 150 ns |
| demux2 | xdm1 (scale 1), xdm2 (scale 0.4) | data high, clock held | xmref, xqref of each | 40 ns |
| cml_to_cmos | xcnv | input high (vcc against vcc − 0.25 V) | xmb, xms | 80 ns |
| bias | xbias | 100 µA into iref, each branch into a source at its load's level (vcc − 0.9 V or 0.9 V) | xmn0, xbr27.xmcas | 600 ns |

The first device of each block is the one the lane checks (benches/mazlib/operating.py). Where a block copies its pin current on to a second reference, that one is read too, because it is the one that could stay off: the HBT reference behind the voter's and demux2's PMOS copy, the converter's replica sink that its loop sets, and one output branch of the bias block.

The sampler and its DAC are started apart, each with the other's pins held, as in the lane's block solves. Started together, the DC solve failed at fast_hot and slow_hot (see Failures met).

## How the bench judges a block

The control section takes one block at a time. alterparam alone keeps only that block's .if section in the deck, and solving adds the latch states of its DC solve. An op at full supply gives the DC current of each device. Then the latch states are taken out again, because uic would use them as initial conditions, and the block is started from zero with steps of at most 10 ps (50 ps for the bias block). Each start lasts at least 1.3 times the time its slowest reference takes to come within 0.01% of its DC current at typical, so the slower corners settle as well. The offset loop's reference still drifts at 100 ns, and its run stays at that length.

| figure | meaning |
|---|---|
| cold_start.BLOCK_error_pct | largest difference of a device's current at the end of the start from its DC current, in % of the DC current |
| cold_start.BLOCK_settle_ns | last time any device of the block is more than 2% from its DC current |
| cold_start.worst_error_pct | largest BLOCK_error_pct, which the row bias_cold_start holds under 2% at every corner |

A device whose DC current is under 1 µA, or whose start stops short of its run, is unread. The bench then echoes an error, which voids the run in signoff, and prints neither its block's figure nor worst_error_pct. The log lists each device with both currents, its settling time and its drift over the last tenth of the run.

Run it with `signoff sim signoff/mazvote.toml cold_start --corner typical`. Give `--out` a folder of your own when other runs share the checkout. A corner takes 65 to 100 CPU seconds, which the bench prints as cpu_s. tests/test_cold_start.py checks the deck's structure and starts the TIA alone twice: as built it must pass, and with its bias source removed it must report the TIA unread.

## Results

The figures come from the schematic, one run of `signoff sim signoff/mazvote.toml cold_start --corner CORNER` at each corner, with the earlier run lengths (100 ns to 1 µs, 10 ps steps). The present runs were compared at typical, slow_cold and fast_cold on the same circuits, and run at slow_hot and fast_hot. They raise the voter's and demux2's errors and the divider's at slow_hot to about 0.003% and the others by less than 0.002%, so worst_error_pct moves by at most 0.0034 percentage points, and they give the same settling times except the bias block's, which moves by up to 0.3 ns with its 50 ps step. Error in %:

| block | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| tia | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| postamp | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| offset_loop | 0.084 | 0.058 | < 0.001 | 0.0085 | 0.10 |
| sampler | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| sampler_ms | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| threshold_dac | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| voter | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| clock_buffer | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| divider2 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| demux2 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| cml_to_cmos | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| bias | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| worst | 0.084 | 0.058 | 0.00017 | 0.0085 | 0.10 |

Time to within 2% of the DC current, in ns:

| block | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| tia | 5.7 | 5.7 | 6.6 | 5.0 | 5.1 |
| postamp | 9.0 | 8.3 | 9.6 | 8.9 | 8.6 |
| offset_loop | 5.1 | 5.2 | 5.1 | 5.2 | 5.1 |
| sampler | 10.7 | 10.0 | 11.2 | 11.3 | 10.2 |
| sampler_ms | 9.5 | 9.1 | 10.2 | 9.5 | 9.0 |
| threshold_dac | 14.4 | 18.1 | 13.8 | 14.6 | 12.1 |
| voter | 13.0 | 14.2 | 12.9 | 13.5 | 12.1 |
| clock_buffer | 56 | 64 | 55 | 61 | 51 |
| divider2 | 50 | 65 | 48 | 54 | 44 |
| demux2 | 13.0 | 14.2 | 12.9 | 13.5 | 12.1 |
| cml_to_cmos | 15.7 | 17.6 | 21.7 | 16.7 | 14.6 |
| bias | 218 | 243 | 197 | 230 | 153 |

No block has a state without current or a second stable state at any corner. Every local reference is within 2% of its DC current 22 ns after the start, except the clock buffer and the divider. Their 50 µA charges the gates of 75 and 65 hv NMOS units on the pin, which takes 44 ns to 65 ns. The bias block's output branches are the slowest part (153 ns to 243 ns), because 50 µA moves vgate with its 1 pF of decoupling and the gates of 52 PMOS sources. The offset loop's reference still drifts by up to 0.03% over the last 10 ns of its run, which accounts for its error of up to 0.1%.

The DAC's reference rings once. As the supplies reach their value at 5 ns, its bias line overshoots and the collector current of xqref peaks at 85 µA at typical and 86 µA at slow_hot, which pulls the iref pin down to 0.77 V and 0.48 V. It then undershoots to 40 µA near 11 ns (13 ns at slow_hot) and is within 2% after 12 ns to 18 ns.

The bench ramps every ideal bias current in 5 ns, while the bias block's own branches take up to 243 ns. No run here shows a block fed by a branch that rises that slowly.

## Failures met

No circuit was changed. Every failure met while the bench was built was a failure of the simulation, and each fix is in the deck.

| failure | cause | fix |
|---|---|---|
| One DC solve of all blocks found no solution at typical: gmin stepping, source stepping and the transient op all failed | alone, the blocks converge by different methods (directly, by gmin stepping, by source stepping), and no one method served all | each block is solved alone |
| With the other blocks unpowered rather than removed, most DC solves still failed | an HBT block at 0 V gives NaN in its self-heating on the first Newton iteration | the .if sections remove the other blocks |
| With 1 MΩ across each ideal bias source, the DC solves of the voter and demux2 failed at slow_cold and fast_cold, and the clock buffer's at fast_hot | not traced further | 1 GΩ, as in the lane's block solves |
| With each sampler on its own DAC, the DC solve failed at fast_hot and slow_hot, and nodesets that mended those corners broke typical | the sampler and the DAC in one solve | the sampler and DAC apart, as in the lane's block solves, with the lane's latch states as nodesets |
| The samplers, divider and demux2 stopped at their first time point | uic takes a .nodeset as an initial condition, with the supply at 0 V | nodesets only in the DC solve (solving = 1) |
| With the trapezoidal rule the DAC and demux2 stopped in the ramp | NaN in the self-heating of a DAC unit sink and a demux2 latch tail | method=gear |
| With gear, a demux2 latch tail stopped the run about 8 ns into the start at one corner or another; a tighter reltol or another step limit only moved the failure | NaN in the self-heating of a latch tail (xl5.xqt) as the tails turn on, with no ringing in the rail | 1 fF (cshunt) on every node |
| The TIA stopped at fast_cold 3.4 ns into the start with a 100 ps step | its loop takes hold while the supply still rises, and the step was too coarse | steps of at most 10 ps |

Before the sampler and DAC were started apart, the pair started together at typical, with the DAC's reference within 2% after 21 ns.

**Helpers saturated in a 5 ns ramp.** Once the beta helpers of the sampler and demux2 carried collector resistors to keep them under BVCEO (avalanche note), the 5 ns supply ramp asked more current of them than the resistors pass while they charged their tail bases. The sampler's helper sat saturated through the whole ramp at fast_hot, with its collector on the bias line, and the run stopped 4.04 ns in with a time step too small at the third latch's tail. demux2's helper collector fell to 0.9 V as its rail came up at fast_cold, and the run stopped at 8.26 ns at a latch tail. Forty iterations more a time point (itl4 = 100) did not help. The supplies now ramp in 20 ns, still far faster than a real supply, and each block's run is 15 ns longer, so its time after the ramp is what it was. Every corner then passed: worst 0.087% (the offset loop at typical), 86 to 106 CPU s a corner, with every block's reference within 2% from 19.4 ns (the TIA) to 251 ns (the bias block at slow_hot).
