# Collector-emitter voltage of the HBTs

An npn13G2 whose base is fed from a high impedance (a current source, a current-fed collector, a beta helper's emitter line or more than about 1 kΩ) must stay at or below 1.4 V collector to emitter (BVCEO) at every corner, and every conducting npn13G2 within the safe operating area of the kit's npn13G2 model card (vce_max = 1.6 V, vbe_max = 1.6 V, vbc_max = 5.1 V), in the operating point and on data. The design aims at 1.3 V for the first group, because at fast_hot the kit's avalanche model puts (M − 1)·β near 0.8 at 1.4 V and past 1 at 1.45 V. Where a device sat higher, an rppd resistor (or, in one place, a diode) in series with its collector takes up the difference. It carries the device's own current, so no block's current and no output level moves beyond the drop itself.

rppd is used rather than rhigh because rhigh falls by about a quarter at hot corners. A helper's current is mostly the current of its rhigh pull-down, which rises at fast_hot where the helper's voltage is highest, so a collector resistor with little temperature coefficient takes more there, where it is needed. A diode-connected npn13G2 drops more at cold corners, where the helpers already have the least voltage, and would leave them at about 0.6 V at slow_cold against 0.9 V to 1.0 V with the resistors. The voter's helper once had a diode for that reason, because its current changed with the select code. Its tails are now steered and never switched off, so its current no longer changes with the code, and it has a resistor decoupled by a MIM capacitor with the old diode across it (voter note).

## Devices and their collector elements

| cell | device | base fed by | collector element | sized at |
|---|---|---|---|---|
| tia, postamp, sampler_bias | xqref | helper's emitter line bl | xrcref, 8.2 kΩ from ibias | slow_cold and fast_cold, 50 µA |
| threshold_dac | xqref (20 units) | bl | xrcref, 7.5 kΩ from iref | slow_cold and fast_cold, 50 µA |
| tia | xqhelp | current-fed ibias | xrchelp, 45 kΩ from vcc | fast_hot, 16 µA |
| postamp | xqhelp | ibias | xrchelp, 37 kΩ | fast_hot, 19 µA |
| sampler_bias | xqhelp | ibias | xrchelp, 47 kΩ | fast_hot, 15 µA (odd sampler) |
| threshold_dac | xqhelp | iref | xrchelp, 85 kΩ | fast_hot, 10 µA |
| tia | xq2, xq4 (followers) | the 570 Ω load out, the replica's 1.14 kΩ load rep | xrc2, xrc4, 1.95 kΩ and 3.85 kΩ from vcc, decoupled to ground by 0.5 pF and 0.25 pF | fast_hot, 0.34 mA and 0.17 mA |
| postamp | xqt5, xqt6 (output tails) | bl | xrct5, xrct6, 750 Ω from the output, bypassed by 0.25 pF | fast_hot, 0.65 mA |
| postamp | xqt2 (second-stage tail) | bl | xrct2, 280 Ω from e2 | fast_hot, 0.9 to 1.2 mA |
| postamp | xq1, xq2 (input pair) | PA1's inn, the TIA's reference behind 10 kΩ | xrc1, xrc2, 650 Ω from midn, midp, each bypassed by 1 pF | fast_hot, 0.46 mA |
| voter, demux2 | xqref | PMOS-fed nref (collector), rail (base) | xrcref, 2.5 kΩ from nref | slow_cold, 200 µA |
| voter | xqhelp | nref | xrchelp, 6.8 kΩ from vcc with 600 fF to ground, and the diode xdhelp across it | fast_hot and slow_cold, the same current at every select code |
| demux2 | xqhelp | nref | xrchelp, 6.5 kΩ from vcc | fast_hot, 90 µA |
| voter | xqtbuf | rail | xrctbuf, 360 Ω from ebuf | fast_hot, 1.5 mA |
| voter | xqta, xqtb, xqtc | rail, steered to the pair or a dummy load | see the voter note | fast_hot, 1 mA |
| sampler_front | xqinp, xqinn (input pair, base on PA2's followers) | low impedance, but above vce_max cold | the cascodes xqcp, xqcn, base cb 0.18 V below vcc (3.2 kΩ divider, so themselves high-impedance bases) | slow_cold, 0.41 mA |
| cml_to_cmos_path | xqa, xqb (gain stage) | the new input pair's 1.67 kΩ loads under 2.96 kΩ | the loads' top ti, 0.44 V below vcc (converter note) | slow_cold, 0.45 mA |

The converter's level-shift follower xqs had a 0.8 kΩ collector resistor and reached 1.38 V at slow_cold. It now has 0.65 kΩ of rhigh, whose drop falls when hot (1.36 V at slow_cold, converter note). Its base current there (228 nA at 210 µA) is within 8% of what the current gain of the other devices at that corner gives, and it sits at 1.05 V at fast_hot, where avalanche is strongest. A 1.2 kΩ resistor brought it to 1.29 V, but the converter bench's input sweep at slow_cold then stopped on a singular matrix at the follower's collector, so the change was not kept.

The reference devices carry the fixed bias current, so their resistor drops the same voltage at every corner, and it is sized where the two VBE across them are largest (the cold corners). It leaves the base-collector junction reverse biased by at least 0.13 V at slow_hot. The PA1 input pair has both collectors fitted, so the pair stays balanced, and PA2 carries the same resistors at a lower current.

## Results

The figures come from `benches/hbt_vce.py` at each corner, which solves every block of the lane alone in its lane context with the offset loop open, on the schematic. Each entry is the largest over the instances of the lane, before → after.

| device | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| tia xqref | 1.48 → 1.07 | 1.27 → 0.81 | 1.64 → 1.19 | 1.24 → 0.87 | 1.62 → 1.26 |
| tia xqhelp | 1.63 → 1.11 | 1.59 → 0.98 | 1.42 → 0.99 | 1.88 → 1.22 | 1.70 → 1.17 |
| tia xq2, xq4 | 1.70 → 0.99 | 1.66 → 0.88 | 1.52 → 0.71 | 1.91 → 1.30 | 1.76 → 1.13 |
| PA1, PA2 xqref | 1.49 → 1.08 | 1.29 → 0.83 | 1.64 → 1.20 | 1.23 → 0.87 | 1.62 → 1.26 |
| PA1, PA2 xqhelp | 1.63 → 1.08 | 1.59 → 0.67 | 1.42 → 0.93 | 1.88 → 1.25 | 1.70 → 1.24 |
| PA1 xqt5, xqt6 | 1.47 → 0.95 | 1.39 → 0.82 | 1.25 → 0.66 | 1.71 → 1.27 | 1.56 → 1.10 |
| PA2 xqt5, xqt6 | 1.42 → 0.91 | 1.34 → 0.77 | 1.20 → 0.62 | 1.67 → 1.23 | 1.53 → 1.07 |
| PA1 xqt2 | 1.23 → 0.96 | 1.15 → 0.84 | 0.97 → 0.66 | 1.52 → 1.29 | 1.34 → 1.10 |
| PA2 xqt2 | 1.27 → 0.90 | 1.19 → 0.78 | 1.03 → 0.59 | 1.55 → 1.24 | 1.39 → 1.04 |
| PA1 xq2 | 1.33 → 1.01 | 1.26 → 0.91 | 1.10 → 0.74 | 1.60 → 1.32 | 1.43 → 1.14 |
| sampler xqref | 1.50 → 1.09 | 1.31 → 0.86 | 1.66 → 1.21 | 1.27 → 0.89 | 1.63 → 1.27 |
| sampler xqhelp, even | 1.68 → 1.08 | 1.65 → 0.55 | 1.48 → 0.94 | 1.93 → 1.24 | 1.75 → 1.26 |
| sampler xqhelp, odd | 1.68 → 1.14 | 1.65 → 0.74 | 1.48 → 1.00 | 1.93 → 1.28 | 1.75 → 1.28 |
| DAC xqref | 1.41 → 1.03 | 1.17 → 0.75 | 1.58 → 1.17 | 1.14 → 0.80 | 1.57 → 1.23 |
| DAC xqhelp | 1.78 → 1.12 | 1.78 → 1.06 | 1.56 → 0.99 | 2.06 → 1.25 | 1.83 → 1.11 |
| voter, demux2 xqref | 1.60 → 1.09 | 1.43 → 0.86 | 1.74 → 1.19 | 1.39 → 0.91 | 1.71 → 1.24 |
| voter xqhelp | 1.59 → 0.80 | 1.53 → 0.84 | 1.39 → 0.53 | 1.82 → 1.14 | 1.67 → 0.81 |
| demux2 xqhelp | 1.59 → 0.96 | 1.53 → 0.91 | 1.39 → 0.72 | 1.82 → 1.27 | 1.67 → 1.03 |
| voter xqtbuf | 1.54 → 0.99 | 1.47 → 0.88 | 1.34 → 0.76 | 1.76 → 1.25 | 1.63 → 1.12 |
| voter xqta to xqtc | 1.14 → 1.04 | 1.08 → 0.97 | 0.92 → 0.81 | 1.38 → 1.29 | 1.25 → 1.15 |
| converter xqs | 1.23 | 1.24 | 1.38 | 1.05 | 1.21 |

The row of the TIA's followers gives their figures before and after their own collector resistors, which were added after the others. Before them, the followers were the largest VCE of all at slow_hot and fast_hot in the table below.

| corner | largest open-base VCE (V), before → after | largest VCE of all (V), after |
|---|---|---|
| typical | 1.785 → 1.234 | 1.711 (odd sampler xqinn) |
| slow_hot | 1.781 → 1.238 | 1.659 (tia xq2) |
| slow_cold | 1.737 → 1.382 | 1.863 (odd sampler xqinn) |
| fast_hot | 2.055 → 1.321 | 1.907 (tia xq2) |
| fast_cold | 1.831 → 1.277 | 1.813 (odd sampler xqinn) |

Base currents in the same block solves, before → after:

| device | typical (nA) | fast_hot (nA) |
|---|---|---|
| tia xqhelp | −3.5 → 15.2 | −189 → 14.1 |
| PA1 xqhelp | −3.9 → 19.7 | −150 → 14.7 |
| PA1 xqt5 | 631 → 859 | −1959 → 611 |
| PA1 xqt2 | 1188 → 1228 | −272 → 837 |
| PA2 xqt5 | 710 → 858 | −1421 → 652 |
| PA2 xqt2 | 1636 → 1704 | −555 → 1248 |
| PA1 xq2 | 600 → 636 | −237 → 452 |
| sampler xqhelp, even | −7.8 → 16.7 | −204 → 14.0 |
| DAC xqhelp | −15.8 → 10.3 | −221 → 8.0 |
| voter xqref | 119 → 261 | 168 → 242 |
| voter xqhelp | 44 → 122 | −514 → 101 |
| voter xqtbuf | 1336 → 1964 | −4611 → 1684 |
| demux2 xqhelp | 46 → 126 | −537 → 94 |

No open-base device has a negative base current after the change. Before it, the voter's and demux2's references had lost about half of their base current to avalanche even at typical (119 nA against 261 nA at 206 µA), and the voter's tails carried 0.7% less than they do now. Elsewhere the tail currents moved by at most 1.2%, PA1's output tails at fast_hot, where avalanche had added that much to their collector current.

The lowest collector-emitter voltages of the helpers are the voter's, 0.53 V at slow_cold (0.49 V with two tails pulled off and 406 µA through it), and the even sampler's, 0.55 V at slow_hot, where its current peaks at 21 µA. Their current gains there (848, 812 and 265) match those of their references at the same corners (843 and 268), so none is saturated. Every other helper keeps at least 0.67 V. The tails fitted with a resistor keep at least 0.59 V (PA2's xqt2 at slow_cold).

## Safe operating area over the run

Every transistor run of the lane (PRBS and strike), the front-end eye and the front-end operating point counts the conducting npn13G2 that pass a limit of the kit's model card (vce_max 1.6 V, vbe_max 1.6 V, vbc_max 5.1 V) at any time point of the run, the operating point included (benches/mazlib/soa.py). The deck sets `.options warn=1` with maxwarns above devices times time points, so ngspice's own check names every device at every accepted point where it passes a limit, and it saves every device's collector, base and emitter and its gm. The control script then gives, for each device, its largest VCE, VBE and VBC over all points and over the points where it conducts. A device conducts where its transport current, gm times kT/q, exceeds 1 µA; ngspice's ic is not used, because it includes the junction capacitances' charging current, which gave an off device on a 1 V, 20 ps collector edge 17 µA. The two readings must agree both ways with the same largest value, every line that ngspice prints about a limit must parse, and a device that ngspice names but the deck does not hold fails the run, so a check cut short by maxwarns or a garbled line cannot pass (design review D10, tests/test_soa.py). A device that passes a limit only while it carries no current is listed by name with its largest VCE, its base voltage and its base net's class, and is not counted (design review D9). The kit's MOS models are OSDI (PSP), and ngspice 45 checks none of their limits: an hv PMOS at 2.5 V drain to bulk and an lv NMOS at 2.5 V drain to source, both against their cards' 1.6 V, printed nothing. The lv devices' stress is the converter's own row.

The first lane run with the count, at slow_cold on the circuits with the TIA followers' resistors, found 34 devices over vce_max (benches/lane.py with every code at 64, schematic): the twelve sampler input devices at 2.01 V on data (1.77 V in the operating point), the eighteen devices of the converters' gain stages at up to 1.83 V on the off side as they switched, and the four dividers' clearing devices, which then counted only because ic was used. The sampler's input pair is now cascoded (sampler note), the converter's gain stage takes its bases from a new input pair's loads (converter note), and the dividers' clearing devices are released by a 32 µm pull-down (clocking note), because at slow_hot the 16 µm one left xdiv2's xqrstb conducting a few µA at 1.618 V.

In the clean-clone CI of 7bd0ecf (signoff run, bench lane, schematic) every corner counted 0 devices, slow_hot with a 2 ps largest step after its 5 ps and 4 ps runs stopped at 1.21 ns, and so did the strike runs at typical, slow_cold and slow_hot. The nearest conducting devices were:

| corner | soa_devices | nearest conducting device over the run | listed without current |
|---|---|---|---|
| typical | 0 | xdiv2.xqca (the divider's clock pair), 1.547 V | the four clearing devices, up to 1.80 V |
| slow_cold | 0 | xcvk.xpath.xqs (the clk2 converter's level-shift follower), 1.568 V | the four clearing devices, up to 1.91 V |
| fast_cold | 0 | xsrb.xpa2.xq2 (PA2's input device), 1.531 V | the four clearing devices |
| slow_hot | 0 | xdiv2.xqca, 1.539 V (2 ps run) | the four clearing devices |
| fast_hot | 0 | xdiv2.xqca, 1.476 V | none (the clearing devices reach 1.599 V) |
The clearing devices' bases are the divider's clear node, which the level shift's 32 µm NMOS holds at ground once rst is low, and their collectors are the latch outputs, so they stand near BVCBO rather than BVCEO. The table class of clear is high impedance, because while rst is high the weak PMOS of the level shift drives it and the devices conduct. The front-end operating point counted 0 devices at every corner and the eye 0 at both slow corners in the same CI.

## Classification

The tables HIGH_IMPEDANCE_BASES and LOW_IMPEDANCE_BASES in benches/mazlib/hbt.py name the base nets of every npn13G2 by the cell that holds the net. A device's base is judged by the entries of its own cell and of every cell above it, high impedance first, and a base net that neither table lists fails the run with the device, cell and net named, so a new or renamed net cannot be judged silently against the wider limit (design review D5). tests/test_hbt.py fails on an unlisted net and on a table entry that no circuit uses. PA1's inn reaches the TIA's reference through the 10 kΩ filter and the replica's 1.14 kΩ load, so the sub-receiver's tref is listed. PA2's inn comes from PA1's followers and does not count.

The TIA's followers take their bases from the TIA's loads, xq2 from the 570 Ω load (out) and xq4 from the replica's 1.14 kΩ load (rep), and both count as high-impedance bases, so the TIA's out and rep are listed as such. They were first counted as low impedance, which hid their avalanche at fast_hot (see Design failures). The cascodes xqc and xqcr take their bases from a diode stack of about 0.7 kΩ to 1 kΩ decoupled by 0.5 pF, which counts as a low impedance, and they stay under 1 V.

## Pull-down resistors

The helpers' rhigh pull-downs are 81 kΩ (w = 0.5 µm, l = 25 µm, tia and postamp) and 97 kΩ (l = 30 µm, sampler and DAC) by the kit's model at 27 °C. The model narrows the drawn width by 0.04 µm twice (once in the subcircuit and once as the r3_cmc width offset), so the sheet resistance acts on 0.42 µm, and each end adds 160 Ω. At typical they carry about 11 µA (tia, postamp), 8.4 µA (sampler) and 7.3 µA (DAC).

## Design failures

**Voter helper saturated by a resistor.** The voter's helper first had a 6.5 kΩ collector resistor like the demultiplexer's. Each tail that a select switches off draws 0.25 mA from the rail through its 4 kΩ, so with two tails off the helper carries about 0.4 mA to 0.6 mA, and the resistor saturated it. The voter bench stopped at the first time point of its case that passes one input ("timestep too small", at xqhelp). A diode-connected npn13G2 moves its drop by only a few tens of millivolts over that range, and all six voter cases pass at typical and slow_cold.

**Front-end bandwidth lost to the input pair's collector resistors.** The 650 Ω resistors that hold PA1's xq2 at 1.32 V at fast_hot let each input device's collector swing with a gain of gm·650 Ω, about 12 at 0.46 mA, which multiplies its Cbc onto the TIA's output and adds a pole at the collector. At slow_hot the front end's bandwidth was 4.93 GHz against 5.61 GHz with xrc1 and xrc2 shorted (TIA to PA1, 5.88 GHz against 6.62 GHz), and the eye at the sampler input 120.8 mVppd and 0.787 UI against 199.3 mVppd and 0.890 UI. The output tails' 750 Ω resistors cost another 0.3 GHz, because they take the tails' collector capacitance, and so part of the followers' peaking, off the outputs. Each collector resistor of the input pair is now bypassed by 1 pF of cap_cmim and each output tail's by 0.25 pF. The resistors still set the DC collector-emitter voltage, so `benches/hbt_vce.py` gives the figures of the Results section unchanged at all five corners, and the front end is back at 5.81 GHz and the eye at 204.6 mVppd and 0.887 UI. Frontend design notes, section "Eye at slow_hot with the collector resistors", gives the sizing runs and the other corners.

**TIA followers in avalanche.** The TIA's follower xq2 and its replica's follower xq4 had their collectors on vcc and were counted as low-impedance bases. `benches/hbt_vce.py` gave them 1.907 V and 1.906 V at fast_hot, and the front end's operating point (`python3 benches/frontend.py op`) gave base currents of −2.7 µA and −1.3 µA there, reversed by avalanche, and −12 nA on xq2 even at typical (design review, D1). Each follower now has an rppd collector resistor (1.95 kΩ on xq2, 3.85 kΩ on xq4) decoupled to ground by a cap_cmim (0.5 pF and 0.25 pF), which keeps the collector an AC ground above about 0.17 GHz. The same runs give 1.298 V and 1.302 V at fast_hot with base currents of +353 nA and +179 nA, and collector-base junctions forward biased by at most +0.20 V at slow_cold. The TIA's bandwidth at slow_hot (`python3 benches/frontend.py ac`) falls from 6.517 GHz to 6.480 GHz. Frontend design notes, section "TIA followers under BVCEO", gives the sizing runs and the other corners.

## Open points

PA2 carries PA1's input-pair resistors and their 1 pF bypasses, because both are the one postamp subcircuit. PA2's inputs come from PA1's emitter followers, so its input pair is not fed from a high impedance and needs neither. They cost PA2 about 1.4 kµm² of MIM and some of its own bandwidth. A subcircuit parameter that leaves them out of PA2 is the better fix, and it needs the eye, noise and lane runs again.

A helper with a collector resistor can source only about (vcc − bl)/R, 30 µA for the sampler's 47 kΩ, before it saturates. In the cold-start bench's first 5 ns supply ramp the sampler's and demux2's helpers saturated while they charged their tail bases, and the runs stopped at fast_hot and fast_cold. The bench now ramps in 20 ns, which a real supply does far more slowly, so the start is shown. A diode in place of the resistor, as in the voter, does not saturate on such a transient. It drops 0.55 to 0.6 V at fast_hot at the helpers' 10 to 20 µA, and would leave them near 1.35 V there against the 1.3 V aim. A diode with a smaller resistor in series may meet both, and it is left for the next change to these blocks.

At fast_hot the level-shift followers (xqs) of cml_to_cmos, behind their 0.8 kohm collector resistors, are where a 5 ps run stops with NaN in the device's self-heating: in the lane as the dividers start (the clk2 converter) and in the converter bench as its inputs start (xc1, at 4 ps too). The benches run those corners again with a shorter step (doc/notes/ci_cost.md). Whether the follower saturates on its edges there was not checked.

The dividers' faster release brought a cost with it. In the clean-clone CI of 7bd0ecf the lane's 5 ps and 4 ps runs at slow_hot stopped at 1.21 ns, with NaN in the self-heating of the clk2 converter's level-shift follower xqs and of the TIA's bias reference, as the clocks start, and only the 2 ps run passed (3080 CPU s, against about 1600 at 5 ps). The step retries are a fix at the simulator's depth. The follower xqs is also the device of the pending row converter_follower_data, which saturates on data, and its edges at the clocks' start are the first place to look.

The SOA readout takes a device's transport current as gm times kT/q at the ambient temperature. A self-heated device runs up to about 17 K above it, so this reads its current up to about 5% low, which matters only for a device within 5% of the 1 µA line at a point where it passes a limit. Whether any listed device came that close was not checked.
