Design review
=============

The plan was reviewed before design work, and reviewed a second time later. The table keeps every finding, its failing case, the fix and the run or test that covers it. A case whose part is not built yet names the part; it stands in signoff/pending until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The TIA's feedback node sits one VBE above ground, so an input pair on it leaves no room for a tail.
     - high
     - PA1 and the replica take the gain stage's collector, two VBE up. The follower drives only the feedback resistor.
     - afe_op bench, row afe_tail_headroom (every HBT tail at VCE of 0.3 V or more, five corners).
   * - R2
     - A passive reference filter carries PA1's base current, which at slow_hot puts over 175 mV at the sampler, beyond the DAC's reach.
     - high
     - A replica gain stage gives the reference, and an offset loop senses PA2's outputs and corrects the replica.
     - afe_op bench, row afe_residual_offset (10 mV or less at every sampler input, five corners).
   * - R3
     - The DAC step 2·I_unit·R_E left out r_e, and 0.5 LSB of DNL took one step to 2.7 mV at slow_hot.
     - high
     - The DAC current is drawn from the input pair's emitters above a split rppd degeneration, so the threshold is R_E times the differential current. Every segment is built from one unit cell.
     - dac bench at every corner (rows dac_span_low, dac_span_high, dac_step_max, dac_monotonic). The budget's predicted steps come with the budget, which is not built yet.
   * - R4
     - A strike with a 100 ps time constant upsets only the TIA input, so the strike run shows one upset place of three.
     - high
     - τ_α = 20 ps and τ_β = 5 ps (3.15 mA peak), struck at each place's high-impedance node. A place that holds at 100 fC is also struck with its critical charge.
     - strike bench (rows strike_upsets, strike_voted_errors, strike_recovery): at typical all three places upset sub-receiver B at 100 fC, so no critical-charge strike was needed there.
   * - R5
     - Calibration on live PRBS stops anywhere, and an offset beyond reach still finds a crossing.
     - high
     - The sequencer waits for an unmodulated input before calibration. offset_cal checks that the crossing is steep: under 10% ones 28 codes above it and over 90% 28 codes below. The window was 12 codes as first planned, but the noise fitted at the sampler input (9.8 codes rms at typical, 15.1 at slow_cold) then flagged every sampler as modulated, and the logic found no code on the fitted model at typical, slow_cold and fast_cold. 28 codes is 1.85 sigma of the largest fitted noise.
     - logic bench (rows logic_failures, logic_unreachable_offset): calibration with PRBS7 and with PRBS31 present flags input_modulated and leaves the codes, a +30 mV offset is trimmed within one code, and a +250 mV offset ends in the flagged time-out on constant light and with PRBS31 present; benches/find_codes.py finds all six codes on the model fitted at each of the five corners.
   * - R6
     - With the third latch in the odd sampler, the pairs at the voters are (2m−1, 2m) and the lanes never hold bits 8q to 8q+7 together.
     - high
     - The third latch is in the even sampler, and lane k is stream k mod 2, first-level output ⌊k/2⌋ mod 2, second-level output ⌊k/4⌋.
     - lane bench (row prbs_typical) compares word bit 8j+k from lane k at one latency common to all lanes. The logic bench (row logic_failures) locks PRBS7 and PRBS31 with no errors from all four divider reset phases of the model, and stepping code0 moves only sub-receiver A's even positions.
   * - R7
     - The demultiplexer's output shifted by one or two VBE falls outside any single CMOS input stage, and above VDD at some corners.
     - high
     - A level shift whose current a replica sets puts the CMOS stage's input at its trip point.
     - converter_op bench at every corner (rows converter_window, converter_lv_stress, converter_duty).
   * - R8
     - A one-emitter input device gives 1.6 µA rms from its base and emitter resistance alone at slow_hot.
     - high
     - An input device of several emitters near 1 mA with rb + re under 50 Ω.
     - noise bench at both slow corners, with the shares of the input device, the feedback and PA1 in its log. Held to the extracted layout, which is not drawn yet.
   * - R9
     - The checker never drops lock, and an all-zero stream locks with no errors.
     - medium
     - Lock needs a nonzero seed and error-free words, and drops after consecutive bad words.
     - logic bench (row logic_failures): lock drops on an all-zero stream, on a large offset at every sampler and on a change to PRBS31 without a mode write, an all-zero stream never locks, the mode write relocks, and lock holds through a full scan. The planted fault checker_lock_stuck must fail the row.
   * - R10
     - At 100 µApp the eye is beyond the DAC's reach, so a scan finds no edge.
     - medium
     - Scans run at about 30 µApp, and an error-free end code is flagged as beyond reach.
     - logic bench on the model (row logic_failures): at 30 µApp a scan finds both edges within 2 codes of the model's eye, and a scan that ends inside the eye is flagged beyond reach. With the model's limiter the eye at 100 µApp no longer reaches past the DAC (a full scan on the test parameters found clean codes 21 to 109), so the flag is shown with an end code inside the eye rather than at 100 µApp.
   * - R11
     - The energy figure left out the deserialisers.
     - medium
     - The lane bench simulates a deserialiser and the word divider at the same corner and adds them.
     - lane bench (row energy), which prints the energy of every block.
   * - S1
     - The lanes and clk2 could change on the same edge at the deserialisers, so a lane slips by a bit at some corner while every row passes.
     - high
     - The lanes change on one edge of the 2 GHz clock and the deserialisers capture on the other.
     - lane bench prints the setup and hold of all eight lanes at the loaded clk2 (rows lane_clk2_setup, lane_clk2_hold), not run yet.
   * - S2
     - The word's launch edge against word_clk was undefined, so a clock-tree delay in the logic could turn into a hold failure on 128 bits.
     - high
     - The deserialiser's word register launches on the falling edge of word_clk and the logic captures on the rising edge.
     - deser bench. The flow's input delays from the deserialiser bench come with the logic, which is not built yet.
   * - S3
     - The sampler strike hit an internal latch, while the voter is driven by the sampler's output latch.
     - high
     - The strike hits the collectors of the even sampler's third latch, which are the sampler's outputs to the voter, peaking as the latch closes, so that the latch holds the struck state through the demultiplexer's sampling instant. The struck sub-receiver's decisions are read at the first demultiplexer level's sampling edges.
     - strike bench, place sampler_output: at typical it upset one decision of sub-receiver B and recovered in 1 UI, with no voted error.
   * - S4
     - The sampler keeps about 1.5 mV of its last decision in the master, so its threshold after a one and after a zero differ by 3.4 mV (2.7 to 4.9 mV over 20 mismatch samples), about two DAC steps. A calibration that counts ones at a quiet DC input sees that band as a dead zone.
     - medium
     - None in the circuit yet. The offset bench measures the threshold as the middle of the band. The lane model has no hysteresis, so the logic bench does not show the dead zone; the noise at the sampler input (about 16 mV rms at typical in the fit) is several times the band and dithers the calibration through it.
     - offset bench (rows offset_trimmed, offset_untrimmed), which prints hysteresis_mv.
   * - L1
     - The assembled lane has no working start: every DC method fails, and a power-up from zero leaves the offset loops unsettled for microseconds.
     - high
     - The lane starts from its DC operating point, found by a plain Newton iteration from starting values on every node: the blocks solved alone, one front end solved with its offset loop closed, and the cut-off HBTs of the dividers' reset latch started off. From 100 °C up, where ngspice's junction starting guess drives VBIC's self-heating into runaway, every HBT starts off in the block solves and the lane, gmin stepping may finish, and the decided latches are held by .ic during the operating point. Each run proves its start before the first compared bit. Every try is recorded in the lane operating-point note.
     - lane and strike benches at every corner (start_reference_error_pct, start_branch_error_pct, start_residual_mv, start_tia_reference_mv, the run fails beyond 2%, 10 mV or 5 mV); tests/test_lane_start.py starts the deck cold through a planted patch and sees the start check fail; tests/test_operating.py shows one npn13G2 failing from the junction guess at slow_hot and converging started off.
   * - L2
     - The lane deck held the eight deserialisers and the word divider, and its PWL photocurrent put a breakpoint every picosecond of each edge.
     - high
     - The lane deck ends at the converters, loaded by the deserialisers' first stages. Their energy comes from a deserialiser run at the same corner in the same command. Each edge of the photocurrent has two PWL corners and is shaped by an RC of the sub-diode's transit time in the bench.
     - lane bench, which prints its time points, Newton iterations and CPU seconds a bit from ngspice's rusage. With KLU, trap, a 5 ps largest step, chgtol = 1e-16 and trtol = 40 a typical run took 1.88 CPU s a bit over 336 bits, against the aim of 2.
   * - L3
     - The eye and noise benches replace the threshold DACs with ideal 160 µA sinks.
     - high
     - The real threshold_dac, started as the lane is.
     - eye, noise and afe_op benches at every corner with two threshold_dac instances at code 64, started from block and closed-loop solves by the lane's rule (front-end note); tests/test_frontend_bench.py checks that the deck holds both DACs and no ideal sink.
   * - L4
     - The converter gives no clk2 at the slow corners and has 96.7 mV of window margin at typical.
     - high
     - An HBT gain stage ahead of the level shift, and an inverter chain whose trip point a replica inverter sets.
     - converter_op bench at every corner (converter_window, converter_lv_stress, converter_duty); the window margin stays open, see the converter note.
   * - L5
     - The beta-helper bias references were never shown to start from zero.
     - medium
     - Each block bench starts its bias reference from a cold start at every corner.
     - cold_start bench at every corner (row bias_cold_start, every block's reference within 2% of its DC solve after a start from zero): tia, postamp, offset_loop, sampler, sampler_ms, threshold_dac, voter, clock_buffer, divider2, demux2, cml_to_cmos and bias, worst 0.10% (offset_loop, fast_cold); the converter_op bench also prints its reference after a cold start.
   * - L6
     - The benches were built line by line in Python.
     - medium
     - New benches are plain ngspice decks with .include and .param, and Python writes stimulus files and reads results.
     - benches/lane.sp and benches/lane_start.sp.
   * - L7
     - rst stops the dividers, so a word-divider ring that powers up outside its Johnson states stays outside them.
     - high
     - Every ring stage and the load retiming cell are cleared statically by rst.
     - deser bench, case bad_ring, at every corner with the clock held low and high.
   * - L8
     - The demultiplexers may sample within a gate delay of their input's transition.
     - high
     - The first divider is clocked from the other 8 GHz edge, which moves the 4 GHz edges half an 8 Gb/s bit away from the voted data's changes, and the second divider takes the 4 GHz clock in the phase that puts the 2 GHz edges half a 4 Gb/s bit from the first level's changes. The divider's reset now clears both latches, so its held state does not depend on the clock level. Before the change a typical lane run gave 0.009 of the bit at the first level and 0.042 at the second; after it, 0.490 and 0.441, and the strike run at typical had no voted error.
     - lane bench, rows lane_demux1_margin and lane_demux2_margin (a fifth of the bit at that level on either side), met at typical and pending at the corners that give no lane figure yet; strike bench, row strike_voted_errors.
   * - L9
     - A linear model cannot match the limiting PA2.
     - high
     - A limiter fitted from a DC sweep of PA1 and PA2 at each corner, of the form ``v / (1 + |v / limit|^n)^(1/n)``, which fits 1.6 to 2.7 times better than a tanh. The linear part is a pole pair with its Q, because the TIA peaks by 1.2 dB.
     - benches/model_fit.py at every corner checks the model against a transistor sub-receiver at 30 and 100 µApp (worst 16.7%, slow_hot at 30 µApp); the lane bench prints lane.model_error_pct (row model_agreement, 1.31% at typical).
   * - L10
     - A shared bias line would spread the DAC step.
     - medium
     - The DACs keep a current mirrored from iref at their own density under any bias change.
     - The bias distribution is unchanged, so the dac rows at every corner cover it.
   * - L11
     - The energy table did not match the circuits.
     - medium
     - Each block is booked with its own supply probe, and the README's energy table comes from the lane run.
     - lane bench, which prints the energy of each block group and the deserialisers' from their run.
   * - C1
     - Every beta helper's base sits on a current-fed reference collector, and the helpers ran at 1.63 V (tia, postamp), 1.68 V (sampler) and 1.785 V (threshold_dac) collector to emitter at typical, 2.06 V at fast_hot, with their base currents reversed by avalanche (−3 to −16 nA at typical, down to −221 nA at fast_hot). PA1's and PA2's output tails ran at 1.47 V and 1.42 V with their bases on the helper-driven line (−1959 nA at fast_hot), and the reference devices of every block sat at up to 1.74 V at slow_cold.
     - high
     - An rppd resistor in series with the collector of every npn13G2 whose base is fed from a high impedance: the helpers (37 to 85 kΩ from vcc, sized at fast_hot), the current-fed reference devices (2.5 to 8.2 kΩ, sized at the cold corners), the post-amplifiers' output and second-stage tails (750 Ω and 280 Ω), PA1's input pair, whose inn is the TIA reference behind 10 kΩ (650 Ω), and the voter's tails and buffer tail. The voter's helper takes a diode, because a resistor there saturated it when a select pulls tails off. The largest open-base VCE over the block solves is 1.38 V (the converter's level-shift follower at slow_cold), every reversed base current turned positive, and no helper is closer than 0.53 V to saturation (avalanche note).
     - lane bench at every corner, rows lane_hbt_open_base_vce (at most 1.4 V) and lane_hbt_vce (at most 1.6 V since D4), from the lane's own operating point; benches/hbt_vce.py lists every device from the block solves at a corner; tests/test_hbt.py checks the classification and the figures.
   * - C2
     - At 100 µApp the lane's eye at the sampler (about ±132 mV) is wider than the DAC's whole reach (±101 mV) and the lane has no mismatch, so every code decides the same bits, and the lane never shows that a code matters or that the DAC's sign is right through the sub-receiver's swapped sampler inputs.
     - high
     - A trim bench on one sub-receiver as the lane wires it (samplers swapped), with a fixed mismatch of the bench's own choosing on six of the even sampler's transistors (emitter areas of 0.75 and 1.25, about 2.5 sigma of the kit's spread, an extreme rather than a likely sample), at 4 µApp a sub-diode, where code 64 loses every one. A binary search on the running transistors, stepping as the calibration logic does, finds the code. At typical the sample's threshold sits 47.2 mV high, code 64 gave 64 errors in 129 bits, the found code 34 gave 0 errors in 129 bits, and a code step moved the threshold the same way as in the model.
     - trim bench at typical, rows trim_errors_trimmed (0) and trim_errors_untrimmed (at least 1), with trim.sign_agrees printed; tests/test_trim.py.
   * - C3
     - The afe_op bench read eight front-end tails and skipped the lowest: the sampler's emitter sinks, its latch tails and the DAC unit sinks.
     - medium
     - The bench reads every HBT tail and sink of the front end, both samplers and both DACs (43 devices, taken from each run's own netlist) and each sampler's residual. The least is a DAC unit sink, 0.316 V at slow_cold and 0.518 V at typical.
     - afe_op bench at every corner, row afe_tail_headroom (at least 0.3 V); tests/test_frontend_bench.py.
   * - C4
     - Every strike drew current from the node that was high, so the TIA input was never struck by holes collected at a p region on it (the input device's base, the sub-diode's anode), which inject current and drive the input device towards saturation, the slower recovery.
     - medium
     - A fourth strike injects 100 fC into sub-receiver B's TIA input on a zero bit, 40 bits after the others, and the strike run is 232 bits long. The struck sub-receiver's decisions are aligned on sub-receiver A, which no strike reaches, because at slow_hot B's own first decisions could hold a misread bit and the latency search on them then landed wrong.
     - strike bench at typical, rows strike_voted_errors, strike_upsets, strike_upsets_four (four places) and strike_recovery; at slow_hot and slow_cold the stretch row strike_slow.
   * - C5
     - The lane compared each TIA reference with its own later mean, which the offset loop moves by at most about 1 mV before data, so the 5 mV check could not fail, and the power-up of the offset loop was never shown with a real bias.
     - high
     - Each offset loop's integrator node, taken against its own sub-receiver's vcc, is compared with the same quantity in the closed front-end solve, within 5 mV (against ground it would read 6 to 11 mV off on a good start, because the lane's current through the package lowers the on-chip vcc). A front-end power-up bench brings one sub-receiver's front end up from zero with the real bias block, clock held and photocurrent at its average, for 21 µs at a 5 ns largest step with chgtol = 1e-16 (a third of the cost of a 1 ns step and within 0.1 ns and 1 µV of it).
     - lane and strike benches at every corner (start_integrator_mv, the run fails beyond 5 mV); tests/test_lane_start.py starts the lane cold through a planted patch and sees this check fail; afe_start bench at typical and slow_cold, rows afe_start_residual (at most 10 mV) and afe_start_settle (at most 20 µs).
   * - C6
     - The word divider's Johnson ring, once outside its sixteen valid states, never returned to them (the bad-ring case gave 54 word_clk edges in 18 word periods and 126 errors in 281 bits), and its TSPC nodes of about 2 fF upset at 1 to 2 fC, so one strike there stopped the word until rst.
     - high
     - Stage 6 takes the majority of q5, q6 and q1 in place of q5. In the valid states q6 still follows q5, so the sequence, word_clk, load and the clock load are unchanged, and every one of the 256 states reaches the valid cycle within 13 clocks, less than one word period. A ring started in 10010010 with rst low recovered in one word period at every corner; the plain ring started there never recovered.
     - deser bench at every corner, case ring_recovery (row deser_ring_recovery, at most 2 word periods), with the power-up and bad-ring cases unchanged (0 errors in 258 or 259 bits at every corner); tests/test_deser_bench.py checks the ring's logic over all 256 states and the recovery measurement.
   * - C7
     - clock_buffer.sp sized its followers for six latch clock pairs, but its instances drive 5, 2, 12 with 31 fF, and 20 with 52 fF.
     - low
     - Each instance's load is stated where it is placed. On its real cells at slow_hot the four instances' 20–80% edges are 27, 23, 42 and 51 ps; the 2 GHz instance's take 10% of its period and 20% of the 4 Gb/s bit that it clocks, against 22% and 44% at the sub-receiver's buffer, so its followers keep the common size.
     - benches/unit/clock_load_tb.sp (clocking note); lane bench, rows lane_demux1_margin and lane_demux2_margin at every corner.
   * - C8
     - converter_op.py turned self-heating off on its bench drivers without a reason; the sampler's and DAC's pull-up comments gave 80 kΩ and 10 µA; the front-end bench said its samplers were wired as in the sub-receiver but did not swap their inputs; the README's start-check figures came from an older revision.
     - low
     - The reason is written (the drivers stand in for the lane's outputs and are not the IP; with self-heating on the figures moved by 0.02 points and 0.1 mV). The pull-ups are 97.5 kΩ by the kit's model (its width offset narrows the 0.5 µm strip to 0.42 µm), 8.4 µA in the sampler and 7.3 µA in the DAC at typical, and the TIA's and PA's are 81 kΩ. The front-end bench's samplers take PA2's outputs swapped. The README gives the start check as built.
     - tests/test_frontend_bench.py checks the swapped wiring; the README's figures name their run.
   * - C9
     - CI of the head before this review took 336 CPU minutes of user time in a clean clone, with 434 unit tests run one after another, so a 2-core machine would need about 170 minutes against the 120-minute limit, before the new benches were added.
     - high
     - The unit tests run in parallel (pytest-xdist, the two longest first on separate workers). The lane runs its deserialiser run for the energy only at typical, where the energy row binds, and its model fit stops the transistor eye runs after their operating point. The offset bench changes its input level with an alter in place of reloading the deck and ends a run after the decisions it needs. The cold-start bench runs each block no longer than its slowest reference needs, the bias block at a 50 ps step. The converter's window sweep runs at a 5 ps step, the eye bench with KLU, trap and a 5 ps step. Every bench prints its own CPU seconds (cpu_s). No corner, sample, bit or row was dropped. The deserialiser bench costs more than before, because its new cases and the tighter charge tolerance that its TSPC edges need outweigh what its step saved (deserialiser note). CI on a clean clone then took 346 CPU minutes (user plus system) and 2939 s on 8 cores, against the 200 CPU minutes asked for. A second round kept the model fit, the DAC sweep and the deserialiser's power-up case for the second bench that asks for them, dropped the breakpoints of the lane's photocurrent and clock once data run (106 to 73 iterations a bit at typical), retried a stopped lane at 4 ps before 2 ps, ran the converter at 5 ps with a 2 ps retry, bisected the offset to 200 µV and dropped a unit test that repeated a planted fault. CI on a clean clone of c76cdc7 then took 329.8 CPU minutes and 2960 s: the lane with its fits 132 over five corners, the strike runs 45, the offset samples 39 and the deserialiser 37, counted with 8 to 10 jobs sharing the machine's cache, under which benches whose code did not change took 30% to 70% more CPU time than alone (ci_cost note, Second round). A third round set the strike run's breakpoints only through the start and around each strike (17% to 20% fewer iterations a bit, the same upsets and recoveries) and kept the logic's Verilator build; behavioural sources in the model fit's eye decks, the front-end eye bench and the trim bench were tried and dropped, because they took up to 5% off the transistor eyes at slow_hot or stopped the trim run. CI on a clean clone of 32c775c then took 264.9 CPU minutes and 2358 s (263.5 for 00e2a4b and 239.4 for 600cb8f, which had the model fit on behavioural sources), and the sum moves with the machine's other load by a fifth or more. After three recorded rounds the bar is out of reach without dropping content: the lane, strike, deserialiser and offset benches that the rows ask for take about 201 CPU minutes on their own (ci_cost note, Third round). The finding stays open in ci_two_cores with the measured sum.
     - .ci/run prints its CPU time (bash times) at its end; the README gives the sum and the largest single bench run of a clean-clone CI.
   * - D1
     - At fast_hot the TIA's follower xq2 sat at 1.907 V collector to emitter with a base current of −2.7 µA, and the replica's follower xq4 at 1.906 V with −1.3 µA, reversed by avalanche. Their bases are the 570 Ω and 1.14 kΩ loads, and the lane's list of high-impedance bases left xq4 out.
     - high
     - Each follower has an rppd collector resistor (1.95 kΩ on xq2, 3.85 kΩ on xq4) decoupled to ground by a cap_cmim (0.5 pF and 0.25 pF, a 0.17 GHz corner). The block solves give 1.298 V and 1.302 V at fast_hot with base currents of +353 nA and +179 nA, and the collector-base junctions are at most +0.22 V forward on data at slow_cold. The TIA's bandwidth at slow_hot moved from 6.517 to 6.480 GHz, the noise from 0.660 to 0.657 µA rms, and the eye from 204.6 to 203.1 mVppd (frontend note, TIA followers under BVCEO).
     - lane bench at every corner, rows lane_hbt_open_base_vce (xq2 and xq4 listed as high-impedance bases) and lane_soa_devices; afe_op bench, row afe_op_soa_devices; eye and noise benches at the slow corners.
   * - D2
     - In the slow_cold lane solve the odd sampler's input device xqinn sat at 1.863 V with −101 nA of base current, and on data every sampler input device reached 2.01 V, against the model card's vce_max of 1.6 V.
     - high
     - The pair is cascoded (xqcp, xqcn, one emitter each, base 0.18 V below vcc from a 3.4 kΩ over 45 kΩ rppd divider with 0.15 pF to vcc). A resistor with a MIM across it could not keep both limits on a long run: the resistance that brought VCE under 1.6 V at slow_cold forward-biased the collector-base junction at slow_hot (sampler note). The pair now sits at 0.70 V to 0.93 V at every corner; the DAC steps, the offsets, the sampler's timing and the eye moved by at most 0.12 mV, 0.5 mV, 0 ps and 1.3 mV.
     - lane and eye benches, rows lane_soa_devices and eye_soa_devices; afe_op bench, row afe_op_soa_devices; dac, offset and trim benches.
   * - D3
     - The diode in the voter helper's collector forward-biased its collector-base junction at slow_cold, +0.33 V at select code 0 and +0.42 V at codes 1 to 3, because the helper's current grew sixfold when a select pulled tails off.
     - medium
     - Every tail is steered, to its pair or to a 1.15 kΩ dummy load, by hv NMOS switches from a MOS level shifter, so every tail conducts and the helper draws the same current at every code. The helper then takes a 6.8 kΩ collector resistor with 600 fF to ground and the old diode across it. Its collector-base junction is at most +0.183 V forward (slow_cold) and its VCE at most 1.274 V (fast_hot) over every code (voter note).
     - voter bench at every corner, rows voter_select_errors (0 errors at every code) and voter_helper_vbc (at most 0.3 V).
   * - D4
     - The all-device limit of 2.6 V had no source, the kit's card gives vce_max = 1.6 V, and the rows read only the operating point, while devices move on data (PA1's xq2 from 1.31 V to 1.38 V at fast_hot).
     - high
     - lane_hbt_vce is at most 1.6 V. Every transistor run of the lane (PRBS and strike), the eye and the front-end operating point counts the conducting npn13G2 past the card's vce_max, vbe_max or vbc_max at any time of the run, from ngspice's own check (warn=1) and a readout of every device's largest voltages, which must agree. The lane's first run with the count found the sampler input pairs (2.01 V), the converter's gain stage (1.83 V) and the TIA's followers; the converter's gain stage now hangs its bases on a new input pair's loads (1.49 V at most on data, converter note). At slow_hot it then found the dividers' clearing device xdiv2.xqrstb conducting a few µA at 1.618 V as rst was released; a 32 µm pull-down on clear now releases it first (1.487 V at most over eight release phases, clocking note). The kit's MOS models print no SOA check in ngspice 45, which the measurement says.
     - rows lane_soa_devices (every corner), afe_op_soa_devices (every corner), eye_soa_devices (slow corners) and lane_hbt_vce; tests/test_soa.py.
   * - D5
     - The open-base list was a table of high-impedance nets alone, so a base net left off it, such as the replica follower's rep, was judged against the wider limit without a word.
     - medium
     - benches/mazlib/hbt.py lists every base net as high or low impedance by cell, and fails on a device whose base net is in neither table. The TIA's out and rep, the sub-receiver's tout, the sampler cascodes' cb and the converter's new gain-stage bases are high impedance.
     - tests/test_hbt.py (an unlisted base net fails, a table entry no circuit uses fails); every lane and block-solve run.
   * - D6
     - The lane and the model bench shared one model fit, the DAC bench and the fit one DAC sweep, the deserialiser bench and the lane's energy one deserialiser run, and the logic benches one Verilator build, through build/cache, so a bench's figure could come from another bench's run.
     - high
     - benches/mazlib/cache.py and build/cache are gone. The lane makes its own fit (--for-lane), the model bench its own full fit, the fit and the DAC bench each sweep the DAC, the deserialiser bench and the lane at typical each run the power-up case, and each bench that uses the logic's Verilator model builds it in its own run folder.
     - tests/test_dac_bench.py, tests/test_deser_bench.py and tests/test_find_codes.py run each step in two folders and see a run or build in each; no file under benches/ names build/cache.
   * - D7
     - trim.sign_agrees was printed and never judged: with the model's DAC table reversed the trim bench printed 0 and passed both rows.
     - low
     - A project row holds it at 1.
     - trim bench at typical, row trim_sign_agrees (at least 1); tests/test_trim.py reads the direction from a falling DAC table and a reversed calibration.
   * - D8
     - The trim note gave the even sampler's input as 17 to 42 mV from zero, and the strike note named the sub-diode's anode as a p region on the TIA input.
     - low
     - The trim bench prints the even sampler's input range at its instants (even_input_min_mv, even_input_max_mv) and the trim note gives it from the sign-off run. The strike note names the p regions on the TIA input as the input device's base and the p+ anode of the pad's diode to vcc; the sub-diode's anode sits across the bond wire, off chip.
     - trim bench at typical; strike note.
   * - D9
     - With the voter's select at 1 to 3 the switched-off tails sat at 2.14 V (typical) to 2.39 V (fast_hot) with no current and their bases held low, which a plain SOA count would report though their limit is nearer BVCBO. No run set those codes.
     - medium
     - Devices that carry no current (transport current under 1 µA at every point past a limit) with a base held from a low impedance are listed by name with their largest VCE and base drive, not counted. No voter tail is switched off any more; the voter bench lists the unpowered pairs' devices (0.36 V to 0.67 V), and the lane lists the dividers' reset devices, whose base the level shifter holds low after rst (up to 1.91 V at slow_cold).
     - voter bench at every select code and corner; lane bench's list; tests/test_soa.py (an off device over the limit is listed, not counted).
   * - D10
     - ngspice's SOA check prints at most maxwarns lines a run (5 by default, shared by every device), so a device that passes the limit later is never named.
     - medium
     - maxwarns is set above devices times time points, and the readout of every device's largest voltage over the run must agree with ngspice's lines both ways, so a check cut short fails.
     - tests/test_soa.py: a real deck with two devices over the limit from the start and a third past 1.6 V after 110 ps counts three; the default maxwarns hides the third, and the bench then fails.
   * - D11
     - The 265 CPU minutes on the pending list came from a CI that shared results through the cache.
     - medium
     - The sum is measured again in a clean-clone CI without the cache and booked in ci_two_cores, which stays open after its three recorded rounds; no further round of cuts is made before the layout, the flow and the datasheet stand.
     - .ci/run prints its CPU time; README, Cost; signoff/pending, ci_two_cores.
