# Front-end power-up

The offset loop nulls the residual at the sampler input by slewing its integrator, at about 0.2 V/µs, from the rail where power-up leaves it. The bench benches/afe_start.sp shows this start with the real bias: one sub-receiver's front end is powered up from zero volts and the residual at the sampler input (PA2's differential output, v(smp) − v(smn)) is followed until it has settled.

## The deck

Every source ramps linearly from 0 to its full value in 5 ns, as in the cold-start deck, and the transient starts with uic, so every node begins at 0 V.

| part | in the deck |
|---|---|
| supplies | vcc and vdd of the corner, from ideal sources |
| bias | the bias block (bias), 100 µA into iref with 1 MΩ across the source; branches 0 to 7 feed the eight blocks through 0 V probes (vb_tia to vb_do), the 44 spare branches sit on vcc |
| input | sub-diode and bond wire of the input network model, input pad, 27.85 µA photocurrent (the sub-diode's average at 100 µApp and 6 dB extinction) |
| front end | TIA, PA1, PA2 (with its sub-receiver parameters) and offset loop, wired as in the sub-receiver |
| samplers | even sampler and odd sampler on PA2's outputs swapped, as in the sub-receiver, each with its threshold DAC at code 64 (code pins from vdd or ground through 1 kΩ) |
| clock | held with clkp high, vcc − 0.85 V and vcc − 1.15 V from 50 Ω |
| wire loads | those of the sub-receiver on smp, smn, the clock and the sampler outputs |

The run lasts 21 µs with gear, KLU, 1 fF on every node (cshunt), chgtol = 1e-16 and steps of at most 5 ns.

## Figures

benches/afe_start_judge.sp reads the run. It prints the two figures only when the run reached its end, every bias branch carries 50 µA within 5 µA at the end, and the residual has stayed within 10 mV for at least the last microsecond. Otherwise it echoes an error, which voids the run in signoff. A residual that never enters the window, or enters it late in the run, therefore fails and gives no settling time.

| figure | meaning | row |
|---|---|---|
| afe_start.settle_us | last time the residual is outside ±10 mV | at most 20 µs at typical and slow_cold |
| afe_start.residual_mv | magnitude of the residual at the end of the run | at most 10 mV at typical and slow_cold |

The log also lists each branch current at the end and the residual and the integrator node (xofs.x) at times from 0.1 µs to 20 µs, and ngspice's rusage (CPU seconds, time points, iterations).

Run it with `signoff sim signoff/mazvote.toml afe_start --corner typical`. tests/test_afe_start.py checks the deck's wiring (samplers swapped, code 64, every source ramped from zero) and runs the judge on residuals with known settling, including one that never enters the window, one that enters late, a dead bias branch and a run that stopped short.

## How the front end comes up

The bias block's branches reach their blocks after about 100 ns. The offset loop's integrator starts near vcc, where its correction current is off, and the residual sits at about −131 mV (typical) to −150 mV (slow_cold) while the integrator slews down at 0.21 V/µs (typical) and 0.19 V/µs (slow_cold). It reaches its null at 1.50 V (typical) and 1.27 V (slow_cold). At slow_cold the residual swings through the window to −31 mV and +6 mV before it settles.

## Cost

At steps of at most 10 ps the deck costs 13 ms a time point, 1.3 CPU s a nanosecond at typical, so a 6 µs run would take over two CPU hours. With the clock held nothing in the deck needs such steps once the bias is up, and the truncation error sets the step. ngspice keeps its largest step for the whole of one transient, and a stopped run resumes with the same step and tolerances, so the step was chosen for the whole run and checked against smaller ones. The runs below were made by hand from the deck on the schematic of commit d33a54c, before the collector resistors of the beta helpers and output tails:

| corner | largest step | run | time points | CPU s | settle (µs) | residual (mV) |
|---|---|---|---|---|---|---|
| typical | 10 ps | 200 ns | 20021 | 261 | – | – |
| typical | 100 ps | 200 ns | 2034 | 25 | – | – |
| typical | 1 ns | 200 ns | 298 | 5 | – | – |
| typical | 1 ns | 8 µs | 8098 | 79 | 5.490 | 0.917 |
| typical | 5 ns | 8 µs | 1724 | 28 | 5.488 | 0.917 |
| typical | 5 ns, chgtol 1e-16 | 21 µs | 4545 | 51 | 5.491 | 0.899 |
| slow_cold | 1 ns | 21 µs | 21113 | 201 | 7.402 | 0.954 |
| slow_cold | 2 ns | 21 µs | 10632 | 114 | 7.402 | 0.955 |
| slow_cold | 5 ns | stopped at 113 ns | 161 | 9 | – | – |
| slow_cold | 5 ns, chgtol 1e-16 | 21 µs | 4635 | 56 | 7.402 | 0.954 |

The 200 ns runs at typical end at the same state within 10 µV on smp and smn and 2 nA in every branch. On the way up the 1 ns run differs from the 10 ps run by up to 10 mV at smp and 43 mV at the TIA reference, while these nodes move by hundreds of millivolts in a few nanoseconds, which only shifts their timing. Over the whole run the figures agree between the steps to 0.002 µs and 1 µV at the same length of run.

## Failures met

| failure | cause | fix |
|---|---|---|
| At slow_cold with 5 ns steps the run stopped 113 ns in ("timestep too small"), with NaN in the self-heating of xdaco.xcfix.xqsink | a step landed on the DAC's unit sinks turning on as their branch came up; the default chgtol leaves their small charges out of the truncation error | chgtol = 1e-16, as in the lane deck; 1 ns and 2 ns steps also passed |

## Results

From `signoff sim signoff/mazvote.toml afe_start --corner CORNER` on the schematic with the collector resistors of the beta helpers and output tails. CPU is ngspice's analysis time from rusage.

| corner | settle_us | residual_mv | time points | CPU s |
|---|---|---|---|---|
| typical | 5.472 | 0.881 | 4605 | 60 |
| slow_cold | 7.443 | 0.956 | 4712 | 69 |

The residual at the end equals the DC residual of the front end's operating point (0.866 mV at typical and 0.944 mV at slow_cold in benches/frontend.py op) within 15 µV, so the loop reaches the same null from power-up.
