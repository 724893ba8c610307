# Clock buffer, divider and bias

## Clock buffer

The clock buffer (`clock_buffer inp inn outp outn vcc gnd ibias`) is an npn13G2 pair with a 1.6 mA tail and 187 Ω rppd loads, followed by two emitter followers of 1.05 mA each. It takes a CML-C clock and gives a CML-F clock. The 50 µA bias branch is sunk in a diode-connected sg13_hv_nmos (W = 10 µm, L = 1 µm), and the tail and follower sinks are 32 and 21 copies of that device. MOS tails are used because a degenerated HBT mirror needs a beta helper, and the helper would lift the ibias pin above vcc − 0.6 V at slow_cold.

The clock pins are not terminated inside the buffer, because several buffers sit in parallel on clk8p and clk8n. You place one 50 Ω rppd (w = 10 µm, l = 1.65 µm) from each pin to vcc at the lane level.

The lane has six instances on four kinds of load. Each counts its latch clock pairs (two npn13G2 bases each) and the clock wire on its outputs, the sampler's and demultiplexer's own clock routes included.

| instance | clock | load | 20–80% edge, slow_hot (ps) | 20–80% edge, slow_cold (ps) |
|---|---|---|---|---|
| xckb in each sub-receiver | 8 GHz | 5 pairs (3 in the even sampler, 2 in the odd one), 14 fF | 27 | 30 |
| xck8 | 8 GHz | 2 pairs (xdiv1) | 23 | 25 |
| xck4 | 4 GHz | 12 pairs (xdme, xdmo, xdiv2), 31 fF | 42 | 43 |
| xck2 | 2 GHz | 20 pairs (xd0 to xd3 at scale 0.4), 52 fF | 51 | not solved |

The edges come from `benches/unit/clock_load_tb.sp`, schematic, with each buffer on its real cells and driven like a divider output (0.3 V single-ended, 20 ps edges). Rising and falling edges agree within 0.3 ps, and every output swings 0.67 V to 0.71 V differential. The 2 GHz instance's edges take 10% of its period and 20% of the 4 Gb/s bit that its demultiplexers sample, against 22% of the period and 44% of the 16 Gb/s bit at the sub-receiver's buffer, so its followers keep the common size. At slow_cold the bench's operating point with the four demultiplexers and the buffer together did not converge (VBIC's self-heating limit received NaN at the first Newton step, then gmin and source stepping failed), with or without node guesses, although each part alone solves. The lane's second-level demultiplexer margins cover that corner.

## Divide-by-two

The divider (`divider2 clkp clkn rst outp outn vcc vdd gnd ibias`) is two HBT latches in a loop with 1.4 mA tails and 178 Ω loads. Latch A is transparent while clkp is high and takes the inverted output, and latch B is transparent while clkn is high and drives outp and outn directly at CML-C. The tails are sg13_hv_nmos mirrors, since an HBT tail does not fit under the clock pair at slow_cold.

While rst is high, two reset transistors take the whole tails of both latches and pull ap and outp low, so the output is held with outp below outn at either level of the clock. After rst falls, outp rises about 10 ps after the first falling edge of clkp − clkn that comes at least the reset recovery time after rst crosses vdd/2. A falling edge closer to the release than that is skipped and the output rises one clock period later. The recovery time is set by the vdd-to-vcc level shift and is given per corner below.

The level shift is a cross-coupled sg13_hv pair behind an sg13_lv inverter on vdd, so it draws no static current. The lv devices see only vdd and rst.

## Bias

The bias block (`bias iref ibias0 ... ibias51 vcc vdd gnd`) sinks the reference in a cascoded sg13_hv_nmos diode stack and returns half of it as the reference of a wide-swing cascoded sg13_hv_pmos mirror. Every output is its own source and cascode pair (W = 40 µm, L = 1 µm each), so a struck output moves only the shared gate lines through the cascode overlap capacitance. Both gate lines carry 1 pF of cap_cmim to vcc. The iref pin is taken through a common-gate sg13_hv_pmos that holds it near vcc − 0.3 V, because the reference source's 1 MΩ would otherwise add about 1% to every branch. The vdd pin is not used.

Each output carries 30 fF of estimated route (300 µm). Outputs are in the order of the port list, and the integrator assigns them to blocks.

## Results

These are schematic figures from `benches/unit/clock_tb.sp` and `benches/unit/bias_tb.sp`, run with plain ngspice at each corner. The clock source is a 50 Ω differential sine of 0.4 Vppd at the terminated pins. In this bench each clock buffer drives six latch clock pairs (two npn13G2 bases each, 1 mA tails) and 3 fF of wire, a little more than the sub-receiver's buffer sees. The divider is clocked by its own buffer and loaded by the next clock buffer with its six clock pairs, an emitter-follower pair that stands in for the converter input, and 5 fF of wire.

| corner | buffer swing at 8 GHz (mVppd) | buffer delay (ps) | buffer current (mA) | divider swing at 8 GHz (mVppd) | divider current (mA) | clock to output (ps) | reset recovery (ps) |
|---|---|---|---|---|---|---|---|
| typical | 652 | 9.3 | 3.95 | 521 | 2.69 | 9.9 | 76 to 91 |
| slow_hot | 648 | 11.9 | 3.91 | 578 | 2.88 | 11.7 | 141 to 157 |
| slow_cold | 677 | 10.1 | 3.91 | 521 | 2.52 | 11.4 | 140 to 155 |
| fast_hot | 600 | 8.9 | 3.97 | 521 | 2.89 | 7.4 | 59 to 74 |
| fast_cold | 642 | 7.4 | 4.00 | 482 | 2.60 | 7.3 | 73 to 88 |

Currents include the 50 µA bias branch. The buffer output low level is 1.12 V at slow_cold and its high level 1.87 V at fast_hot. The reset recovery is bracketed by releasing rst at eight phases of the 8 GHz clock, so it is known to 16 ps. With rst held high, outp stays at least 141 mV below outn at every corner. When the release falls within a few picoseconds of the recovery time, latch A can still be resolving at the falling edge and the output edge comes up to 40 ps late (seen at 9.6 GHz at both fast corners and at 16 GHz at slow_cold).

| corner | branch current, 0.3 V to vcc − 0.6 V (µA) | output resistance (MΩ) | iref pin (V) | bias supply current (mA) |
|---|---|---|---|---|
| typical | 50.15 to 50.18 | 70 | 2.13 | 2.81 |
| slow_hot | 50.08 to 50.17 | 16 | 2.01 | 2.81 |
| slow_cold | 50.09 to 50.10 | 115 | 2.11 | 2.81 |
| fast_hot | 50.16 to 50.24 | 23 | 2.19 | 2.81 |
| fast_cold | 50.15 to 50.16 | 135 | 2.30 | 2.81 |

Every branch stays within 0.5% of 50 µA. The supply current contains the 52 branches (2.61 mA), the 100 µA reference and 100 µA of internal branches, which is 7.0 mW at typical. The bias block itself adds 0.5 mW to what it delivers. A 100 fC strike on one output moved a neighbouring branch by at most 0.9 µA for a few tens of picoseconds.

The divider divided correctly at every frequency run (2, 8, 9.6, 16 and 32 GHz) at every corner, so its maximum input frequency is above 32 GHz with a clock buffer ahead of it. 32 GHz was the highest frequency run.

## Design failures met

**Reset level shift with resistor loads.** The first level shift used rppd pull-ups and pull-downs. At slow_cold the sg13_hv_pmos could not lift the reset base above 0.43 V against 2.5 kΩ, so the reset did not take the latch tail. The cross-coupled level shift replaced it.

**Slow reset release.** With a 4 µm pull-down on the reset base, the release took about one clock period and the output edge was two clock edges late at every phase. The pull-down was widened to 16 µm and the rst inverter doubled, which brought the recovery time to the figures above.

**Divider tail current low.** The latch tails sit at 0.5 V drain while the reference diode sits at 0.9 V, so 28 mirror units gave 1.24 mA instead of 1.4 mA. The tails were raised to 32 units.

**Latch B balanced in the lane's DC start.** The first reset cleared latch A only. That held the output only while the clock was held with latch B transparent. When the lane's first divider was clocked from the other edge (see the lane's clock phases in the interfaces note), the held clock left latch B opaque, and the lane's DC start put it at its balanced point. The lane then moved away from that point during the static window, and the start check found the next clock buffer's and divider's references 2.4% and 2.9% from their block solves. A second reset transistor now clears latch B to the state that a cleared latch A gives it, and the start check came back to 0.37%.

**Reset level with two reset bases.** The clear node now feeds the bases of both reset transistors through the 0.5 µm pull-up of the level shift. In the lane's block solve at slow_hot it sits at 1.92 V, 0.45 V below vcc, and the clock pair of the cleared latch then has 0.52 V across its base and emitter. The held output still stays 304 mV below its complement at slow_hot in the clock bench, so the reset holds, but the pull-up has not been resized for the second base.

**Settling of the clock bench.** The divider's figures in the table were read from 2 to 3 ns, with the earlier reset that cleared latch A only. The tail mirrors' gate line, charged by the 50 µA reference, is still rising then. In a 12 ns run of the same bench at typical, the reference device carried 42 µA at 2 to 3 ns and 47 µA at 11 to 12 ns with the earlier reset, and 34 µA and 44 µA with the present one, and the divider's current was 2.64 mA against 2.98 mA with the earlier reset. The table's divider swing and current are therefore about 10% low, and the bench has not been rerun to its settled state with the present reset. The lane starts from its DC operating point and proves its references settled, so its figures are not affected.

**Control-script vectors lost between analyses.** In ngspice a vector set with `let` belongs to the current plot, and each new analysis opens a new plot, so loop counters and failure counts vanished inside a frequency loop. The benches keep them as shell variables (`set`) instead.

**Clearing devices conducting past vce_max at release.** Once rst falls, the two clearing devices sit with their bases held low and their collectors on the latch outputs, at up to 1.91 V collector to emitter (slow_cold), which the lane lists as devices that carry no current. The lane's count of conducting devices past the kit's vce_max (1.6 V) found xdiv2's xqrstb at slow_hot at 1.618 V while it still carried a few µA, as clear fell through its last few hundred millivolts and the latch's output rose (signoff sim, bench lane, slow_hot, schematic). The clock bench with the release at eight phases of the 8 GHz clock, each device's largest VCE read over the points where its transport current exceeds 1 µA, gave 1.617 V at slow_hot with the 16 µm pull-down. The pull-down xmshn2 is now 32 µm and the rst inverter doubled again, so clear falls in half the time: the same bench gives at most 1.487 V at slow_hot and 1.083 V, 0.980 V, 0.876 V and 0.816 V at slow_cold, typical, fast_hot and fast_cold, over all eight phases. The faster release moves the first output edge one clock period earlier at some phases, which the lane's lane-to-bit mapping accepts for every reset phase.
