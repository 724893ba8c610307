# Voter

The voter sums three differential pairs, one for each sub-receiver's sampler output, on shared 130 Ω loads and restores the swing with a limiting buffer (two-emitter pair, 1.5 mA, 180 Ω loads) that drives the first-level demultiplexer. Each pair has a 1 mA tail. With all three tails in their pairs the loads see the majority, with 0.39 V differential when all three agree and 0.13 V in a two-against-one vote, which the buffer still switches fully. The 2-bit select takes two of the three tails out of their pairs, so the voter passes one sub-receiver alone. The tails' bases sit on a rail that a 200 µA HBT reference and its beta helper xqhelp hold, fed from the block's ibias through an NMOS and PMOS mirror.

| code | sel1 | sel0 | output | tails steered into their dummy loads |
|---|---|---|---|---|
| 0 | 0 | 0 | majority of A, B and C | none |
| 1 | 0 | 1 | A | B, C |
| 2 | 1 | 0 | B | A, C |
| 3 | 1 | 1 | C | A, B |

The selects are static CMOS levels on vdd, set by the logic and held during data.

## Tail steering

Every tail conducts at every code. Its collector goes to its pair through an sg13_hv_nmos switch and 300 Ω, or to a 1.15 kΩ dummy load on vcc through a second switch of the same size. The switches' gates swing from ground to vcc, so each tail has a cross-coupled level shifter (voter_shift) that draws no current in either state. Tail A leaves its pair when sel1 is high and tail B when sel0 is high. Tail C leaves when sel0 and sel1 differ, which a transmission-gate exclusive-or on vdd decodes. A switch on its vcc gate has 180 Ω to 320 Ω over the corners at 1 mA. With the 300 Ω it takes the place of the 500 Ω that held each tail under 1.4 V collector to emitter, and it holds the tail at 1.05 V at fast_hot in the lane's block solve. The dummy load is the pair's VBE and 300 Ω at typical, so a steered tail sits within 0.06 V of its VCE in the pair.

A pair whose tail is steered away carries no current, and its common emitter floats near its inputs. It adds nothing to the sum, so the passed sub-receiver's pair drives the loads alone with 0.13 V differential, as in a two-against-one vote.

## Beta helper (design review D3)

The helper's base is the PMOS-fed reference collector nref, a high impedance, so it must stay at or below 1.4 V collector to emitter (aiming at 1.3 V) at fast_hot. Its collector-base junction must not be forward biased beyond 0.3 V at slow_cold. The helper sources the tails' base currents and the 10 kΩ pull-down xrpull on the rail.

In the previous revision a select switched a tail off by pulling its base low through a 4 kΩ resistor from the rail, so the helper also sourced 0.25 mA for each tail pulled off. Over the corners its current was 92 µA to 110 µA at code 0 and 340 µA to 561 µA at codes 1 to 3, 3.7 to 5.1 times as much. A diode-connected npn13G2 (xdhelp) from vcc was its collector element. At slow_cold nref sits at 1.85 V at code 0 and 1.89 V at codes 1 to 3, so the collector may drop at most 2.375 + 0.3 − 1.85 = 0.82 V and 0.78 V below vcc. The diode dropped 0.86 V at 97 µA and 0.91 V at 454 µA there, and forward-biased the junction by 0.33 V and 0.42 V. At fast_hot the rail sits at 0.81 V, so the collector must drop at least 2.625 − 0.81 − 1.4 = 0.42 V at 93 µA, and 0.52 V for the 1.3 V aim. A resistor with that drop at 93 µA drops four to five times as much at codes 1 to 3 and saturates the helper.

With the tails steered, the rail carries the same load at every code, and the helper's current is the same at every code to within 0.1 µA at each corner (93.4 µA to 109.9 µA over the corners). A 6.8 kΩ rppd (xrchelp) then meets both limits: its drop leaves 1.26 V collector to emitter at fast_hot (1.27 V on data) and forward-biases the junction by 0.18 V at slow_cold, at every code.

Two parts sit beside xrchelp.

- A 600 fF MIM capacitor (xcchelp) to ground holds the collector. The data ripple the rail by about 20 mV peak to peak at code 0, and the helper's current follows. Without the capacitor the collector followed too, and the junction's forward bias reached 0.25 V on data at slow_cold against 0.16 V at its operating point (see Failures met).
- The diode xdhelp stays, across xrchelp instead of in place of it. The helper can then source large base currents without saturating while tails saturate at power-up, or in the first steps of a DC solve. In a DC solve of the voter alone, its pins held as in the cold-start bench, the diode carries 3.4 µA of the helper's 94 µA at fast_hot, 11 µA of 93 µA at slow_hot, 0.7 µA at typical and under 0.1 µA at the cold corners.

The tails' bases now sit on the rail directly, with no 4 kΩ in series, so the tails carry 1.017 mA at typical (0.980 mA before) and 0.995 mA at slow_hot (0.897 mA before, where the base current's drop in the 4 kΩ was largest). The voter draws 4.93 mA from vcc at typical at every code, against its 5 mA budget.

## Devices that carry no current (design review D9)

In the previous revision, codes 1 to 3 left two tails off with their bases held at 0.15 V to 0.41 V by NMOS pull-downs. Those tails sat at 2.15 V to 2.16 V collector to emitter at typical, 2.30 V to 2.39 V at fast_hot and 1.87 V at slow_cold, above the model card's 1.6 V, with nothing but leakage setting their collectors. No tail is off now. At codes 1 to 3 the off devices are the four devices of the two unpowered pairs, whose bases the sampler outputs drive. At typical and the cold corners the diode xdhelp is also listed, because it carries under 1 µA. None of them is counted against vce_max.

| device | codes | base | base drive | largest VCE (V): typical, slow_hot, slow_cold, fast_hot, fast_cold |
|---|---|---|---|---|
| xqa1, xqa2 | 2, 3 | ap, an, 2.13 V to 2.63 V | sub-receiver A's sampler output | 0.548, 0.375, 0.671, 0.361, 0.663 |
| xqb1, xqb2 | 1, 3 | bp, bn | sub-receiver B's sampler output | the same |
| xqc1, xqc2 | 1, 2 | cp, cn | sub-receiver C's sampler output | the same |
| xdhelp | every code | vcc | the vcc supply, diode-connected | 0.655, conducts, 0.709, conducts, 0.662 |

An unpowered pair's common emitter floats, so what pulls it down sets these VCE. In the voter bench that is the 1 GΩ from every node. Without it (an earlier form of the bench at fast_hot) they read 0.03 V. Either way they stay well below the 1.6 V of the model card and carry no current.

## Voter bench

The voter bench (benches/voter.py, bench voter in the sign-off configuration) runs one voter with its real load, the 8 to 4 Gb/s demux2 (scale 1) clocked at 4 GHz by a bench CML clock, behind the lane's 10 fF route on each output. Three bench CML drivers stand in for the sampler outputs. Each has a 1 mA HBT pair with 250 Ω loads, 50 Ω source resistance and 20 ps edges, behind the sub-receiver's 15 fF route. Each code gets its own deck, operating point and 40-bit transient at 8 Gb/s with the selects at vdd or ground.

- Code 0 votes three stretches of PRBS7 (offsets 0, 31 and 62). Each of the eight input states comes up at least three times, and each input is the one that disagrees at least nine times.
- Codes 1 to 3 drive the passed input with PRBS7 and the other two with its complement, so a select that passed the wrong input or the vote would get every bit wrong.

Each output bit is read 20 ps after its input bit's centre. A wrong sign there counts as a select error. The delay is timed from the zero crossing of the last input that moved towards the new output bit to the output's zero crossing. The helper's collector-base and collector-emitter voltages are read at every time point of every code's run, its operating point included. A device whose collector current stays under 1 µA at its operating point and on average over the run is listed on stderr with its largest VCE, VBE, base voltage and what drives its base. Its peak current is not used, because charging at the data edges reaches 9 µA in an unpowered pair device. The deck sets rshunt = 1 GΩ, which gives the floating emitters and the diode's inner base at −40 °C a conductance (see below).

| figure | meaning | row |
|---|---|---|
| select_errors | wrong decisions over the four codes | voter_select_errors, at most 0 |
| helper_vbc_max_v | largest VBC of xqhelp over codes and time, positive when forward | voter_helper_vbc, at most 0.3 V |
| helper_vce_max_v | largest VCE of xqhelp | |
| bits | decisions compared, 160 | |
| delay_max_ps | largest delay over every timed change | |
| swing_min_mv | smallest output at a read instant, in the right direction | |
| vcc_current_max_ma | largest of the codes' mean vcc currents | |
| vce_max_v | largest VCE of any conducting voter device | |
| cpu_s | CPU seconds of the bench and its ngspice runs | |

You run it as signoff does with `signoff sim signoff/mazvote.toml voter --corner CORNER --out DIR`, or by hand with `python3 benches/voter.py --corner CORNER --rundir DIR`. It takes 46 to 68 CPU seconds a corner. Its VBC figure is negative wherever the junction is reversed, so the bench lists it in as_printed.

## Results

These are schematic figures. "After" is the voter bench at each corner (`signoff sim signoff/mazvote.toml voter --corner CORNER`). "Before" is the same bench by hand on the previous revision's voter (xdhelp alone in the helper's collector, tails switched off through 4 kΩ) with the same demux2. Both made no select error in 160 bits at any corner.

| corner | helper VBC max (V), before → after | helper VCE max (V), before → after | delay max (ps) | smallest output (mV) | vcc current (mA), before code 0 / codes 1 to 3 → after |
|---|---|---|---|---|---|
| typical | +0.101 → −0.138 | 0.804 → 0.944 | 13.09 → 12.73 | 251.1 → 250.1 | 4.81 / 3.19 to 3.22 → 4.93 |
| slow_hot | −0.016 → −0.214 | 0.845 → 0.926 | 17.64 → 17.10 | 251.4 → 261.9 | 4.52 / 2.97 to 3.00 → 4.83 |
| slow_cold | +0.426 → +0.183 | 0.536 → 0.694 | 14.54 → 14.21 | 278.9 → 277.7 | 4.73 / 3.11 to 3.15 → 4.85 |
| fast_hot | −0.336 → −0.582 | 1.150 → 1.274 | 12.11 → 11.77 | 211.2 → 209.9 | 4.90 / 3.21 to 3.24 → 4.98 |
| fast_cold | +0.124 → −0.151 | 0.820 → 1.017 | 10.03 → 9.81 | 235.9 → 234.1 | 5.02 / 3.37 to 3.41 → 5.06 |

Before, the largest VBC came at code 3 and the smallest VCE at codes 1 to 3. After, every code gives the same helper voltages to within 15 mV, and the largest VCE and VBC come at code 0, where the data ripple the rail most. The largest delay is a two-against-one change at code 0, and codes 1 to 3 take 7.5 ps to 12.7 ps. The smallest output is a bit at code 0 read just after a demultiplexer clock edge. It fell by 1.0 mV to 1.8 mV at four corners and rose by 10.5 mV at slow_hot. At codes 1 to 3 it rose by 1 mV to 14 mV.

The lane runs code 0. `python3 benches/hbt_vce.py --corner CORNER`, from the lane's block solves, gives these collector-emitter voltages of the even voter's devices before and after the change (V). Every base but those of the pairs (sampler outputs), of the buffer (the 130 Ω sum loads) and of the diode (vcc) is fed from a high impedance.

| corner | xqhelp | xqta to xqtc | xqtbuf | xqref | largest in the voter |
|---|---|---|---|---|---|
| typical | 0.795 → 0.930 | 1.038 → 0.911 | 0.990 | 1.087 | 1.087 → 1.087 (xqref) |
| slow_hot | 0.836 → 0.915 | 0.974 → 0.676 | 0.875 | 0.862 | 0.974 (xqta) → 0.915 (xqhelp) |
| slow_cold | 0.528 → 0.679 | 0.809 → 0.759 | 0.759 | 1.190 | 1.190 → 1.190 (xqref) |
| fast_hot | 1.142 → 1.262 | 1.292 → 1.047 | 1.254 | 0.906 | 1.292 (xqta) → 1.262 (xqhelp) |
| fast_cold | 0.814 → 1.003 | 1.151 → 1.115 | 1.123 | 1.244 | 1.244 → 1.244 (xqref) |

The cold-start bench (`signoff sim signoff/mazvote.toml cold_start --corner CORNER`) finds the voter's references within 2% of their DC currents after 20.9 ns to 23.0 ns and within 0.0012% at the end of the start, at every corner.

## Failures met

**A resistor alone in the helper's collector.** With xrchelp alone, the voter's DC solve in the cold-start bench failed at slow_cold (gmin and source stepping failed, trouble at xqref), although the voter bench and the lane's block solves converged there. The same solve of the voter alone converged with ideal sources in place of the level shifters, or with a diode in the helper's collector, which suggests that the helper saturated while the switches' gates sat between their levels and left a tail without a collector path. The diode across xrchelp fixed it, and the cold start passes at every corner.

**The operating point at code 1 at fast_hot.** With the diode in place the voter bench's operating point at code 1 failed at fast_hot ("Transient op failed, timestep too small"), and at slow_cold ngspice reported a singular matrix at the diode's inner base before gmin stepping solved it. The unpowered pairs' emitters float at codes 1 to 3, and the diode carries almost nothing at −40 °C. The bench's deck now sets rshunt = 1 GΩ, which draws at most 2.5 nA from a node and moved no figure of the before runs by more than 0.1 mV or 1 µA. It lowers the floating nodes of the previous revision's off tails, so the before runs read 1.95 V at typical, 2.25 V at fast_hot and 1.70 V at slow_cold for them against the 2.16 V, 2.39 V and 1.87 V given above from the bench without it.

**The helper's collector on data.** In the voter bench at slow_cold on a copy of the circuit with 6.5 kΩ and no capacitor, the rail moved by 19 mV peak to peak at code 0, the helper's current between 77 µA and 131 µA, and its collector by 0.2 V through the resistor. The junction reached +0.25 V on data against +0.16 V at its operating point. With the capacitor added, a run at slow_cold gave +0.16 V.

**A peak current as the test of conduction.** The bench first called a device conducting when its collector current passed 1 µA at any time point. The unpowered pairs' devices then counted as conducting, because charging their junctions at data edges draws up to 9 µA, and the off list missed them. The bench now takes the operating point and the run's average.

In the clean-clone CI of 7bd0ecf the operating point of code 2 at fast_cold failed (no stepping method converged, trouble at the bench driver xda.xq1), though the same deck had passed in the design runs. The bench now runs a code whose deck fails once more with every npn13G2 started off, which converges there and gives the figures above at fast_cold (signoff sim, bench voter, fast_cold).
