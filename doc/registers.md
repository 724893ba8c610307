# Logic and registers

The logic sits behind the deserialisers and runs on the 125 MHz word clock. It captures the 128-bit word on the rising edge of word_clk, checks it for PRBS7 or PRBS31, trims the six samplers through their threshold codes and runs margin scans through the voter selects. You control it through 16-bit registers on a synchronous port. The top module is mazvote_logic, and every part is one SystemVerilog file in rtl/.

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | word clock, 125 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| word | in | 128 | deserialised word, bit n is serial bit n of the word and bit 0 the earliest |
| bias_ok | in | 1 | bias is up, synchronised inside by two flops |
| reg_address | in | 5 | register address |
| reg_write_data | in | 16 | data written when reg_write_enable is high at a rising edge |
| reg_write_enable | in | 1 | write strobe |
| reg_read_data | out | 16 | contents of reg_address, one clock after the address |
| code0 to code5 | out | 7 | threshold codes of samplers A even, A odd, B even, B odd, C even, C odd |
| sel_even, sel_odd | out | 2 | voter selects, 0 votes and 1 to 3 pass sub-receiver A to C alone |

rst_n resets the two flops of the reset synchroniser at once. Their output resets every other flop asynchronously and is released on the second rising edge of clk after rst_n rises. Every output is 0 or 1 from the moment rst_n is low. The codes and selects change only during calibration, during a scan and on a register write, so they are static while data is carried.

| part | file | function |
|---|---|---|
| checker | prbs_checker.sv | PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), lock and error counters |
| register block | registers.sv | the map below |
| sequencer | sequencer.sv | start-up steps with time-outs |
| calibration | offset_cal.sv | trims one sampler to its 50% point |
| scan | margin_scan.sv | steps one sampler's code and counts errors |
| helpers | reset_synchroniser.sv, bit_synchroniser.sv, bit_counter.sv | reset and bias_ok synchronisers, population count tree |

## Register map

Addresses count 16-bit registers. Bits that are not listed read 0 and ignore writes, and so do addresses 0x1C to 0x1F. A "pulse" bit acts for one clock after the write and reads 0.

| address | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | control | 0 | RW | 0 | mode, 0 PRBS7 and 1 PRBS31 |
| | | 1 | RW | 0 | input_unmodulated, set by you when the light is on without modulation |
| | | 2 | RW | 0 | data_on, set by you when the PRBS is on the light |
| | | 3 | pulse | 0 | start the sequencer |
| | | 4 | pulse | 0 | start a scan |
| | | 5 | pulse | 0 | clear the error and word counters |
| | | 6 | pulse | 0 | capture both counters into 0x18 to 0x1B |
| | | 7 | pulse | 0 | rearm the checker |
| 0x01 | status | 0 | RO | 0 | cal_done |
| | | 1 | RO | 0 | locked |
| | | 2 | RO | 0 | input_modulated, set when any sampler found its crossing not steep |
| | | 3 | RO | 0 | time-out waiting for bias_ok |
| | | 4 | RO | 0 | time-out waiting for input_unmodulated |
| | | 5 | RO | 0 | time-out in calibration, set when any sampler timed out |
| | | 6 | RO | 0 | time-out waiting for data_on |
| | | 7 | RO | 0 | time-out waiting for lock |
| | | 13:8 | RO | 0 | time-out of sampler 0 to 5 |
| | | 14 | RO | 0 | scan done |
| | | 15 | RO | 0 | scan beyond_reach, set when the start or end code was error-free |
| 0x02 | engine_status | 2:0 | RO | 0 | sequencer step: 0 idle, 1 bias, 2 input_unmodulated, 3 calibrate, 4 data_on, 5 lock |
| | | 5:3 | RO | 0 | sampler in calibration, or the last one calibrated |
| | | 6 | RO | 0 | scan busy |
| | | 7 | RO | 0 | scan refused or stopped, because the checker was not locked or the sub-receiver was 3 |
| | | 8 | RO | 0 | scan start code error-free |
| | | 9 | RO | 0 | scan end code error-free |
| | | 15:10 | RO | 0 | input_modulated of sampler 0 to 5 |
| 0x03 to 0x08 | code0 to code5 | 6:0 | RW | 64 | threshold code of sampler 0 to 5 |
| 0x09 | select | 1:0 | RW | 0 | sel_even |
| | | 3:2 | RW | 0 | sel_odd |
| 0x0A | scan_select | 1:0 | RW | 0 | sub-receiver to scan, 0 A, 1 B, 2 C |
| | | 2 | RW | 0 | parity to scan, 0 even and 1 odd |
| 0x0B | scan_codes | 6:0 | RW | 0 | start code |
| | | 14:8 | RW | 127 | end code |
| 0x0C | scan_dwell | 15:0 | RW | 256 | checked words at each code |
| 0x0D | scan_probe | 6:0 | RW | 64 | probe code, whose error count is kept |
| | | 15 | RO | 0 | the last scan visited the probe code |
| 0x0E | scan_result | 6:0 | RO | 0 | first error-free code in scan order |
| | | 14:8 | RO | 0 | last error-free code in scan order |
| | | 15 | RO | 0 | an error-free code was found |
| 0x0F | scan_probe_errors | 15:0 | RO | 0 | errors at the probe code over its dwell, saturating at 65535 |
| 0x10 | checker_lock | 7:0 | RW | 16 | consecutive error-free words needed for lock |
| 0x11 | checker_drop | 7:0 | RW | 16 | error limit, a word with more errors than this is bad |
| | | 15:8 | RW | 4 | consecutive bad words that drop lock |
| 0x12 | cal_words | 15:0 | RW | 64 | words counted at each calibration code |
| 0x13 | timeout_bias | 15:0 | RW | 1250 | words to wait for bias_ok |
| 0x14 | timeout_unmodulated | 15:0 | RW | 65535 | words to wait for input_unmodulated |
| 0x15 | timeout_sampler | 15:0 | RW | 16384 | words allowed for the calibration of one sampler |
| 0x16 | timeout_data_on | 15:0 | RW | 65535 | words to wait for data_on |
| 0x17 | timeout_lock | 15:0 | RW | 1024 | words to wait for lock |
| 0x18 | errors_low | 15:0 | RO | 0 | captured error counter, bits 15:0 |
| 0x19 | errors_high | 15:0 | RO | 0 | captured error counter, bits 31:16 |
| 0x1A | words_low | 15:0 | RO | 0 | captured word counter, bits 15:0 |
| 0x1B | words_high | 15:0 | RO | 0 | captured word counter, bits 31:16 |

Every write to control sets bits 0 to 2 from the written data, so you write your current mode, input_unmodulated and data_on with every pulse. The checker is rearmed by a control write that changes the mode or has bit 7 set. A write that only repeats the mode does not rearm it, so a scan start never drops the lock.

The codes and selects can be written only while the sequencer is idle and no scan runs. Writes at other times are ignored, because the calibration and the scan own them then. A start of the sequencer is ignored while a scan runs, and a scan start is ignored while the sequencer runs.

The two 32-bit counters are read through a capture, so the four halves belong to the same word. Set bit 6 of control, then read 0x18 to 0x1B. A value of 0 in checker_lock, checker_drop bits 15:8, cal_words or scan_dwell acts as 1.

## Start-up

A start of the sequencer clears cal_done and every time-out and input_modulated flag, then runs these steps.

1. Wait for bias_ok, at most timeout_bias words.
2. Wait for input_unmodulated, at most timeout_unmodulated words. You set it when the light is on and carries no data.
3. Calibrate samplers 0 to 5 in turn, then set cal_done.
4. Wait for data_on, at most timeout_data_on words. You set it when the PRBS is on the light.
5. Rearm the checker and wait for lock, at most timeout_lock words.

A time-out in steps 1, 2, 4 or 5 sets its flag and returns the sequencer to idle. A sampler that fails calibration keeps its earlier code and sets its own flag, and the sequencer goes on with the next sampler, because the voters outvote one untrimmed sampler. Step 3 then sets cal_done with the flags in place.

## Calibration

Sampler s belongs to sub-receiver s/2 and has parity s mod 2. Its calibration sets the select of its parity to s/2 + 1, so that sub-receiver passes alone, while the other voter keeps voting. It counts the ones in the word positions of its parity (even serial positions for the even samplers) over cal_words words at each code. A higher code raises the threshold by one DAC step (1.6 mV nominal) and gives fewer ones, and code 64 is a zero threshold.

The search starts at the sampler's present code and steps one code at a time toward 50% ones, skipping 16 words after every change. When the ones cross 50%, the code of the two nearest 50% is the crossing. The crossing is accepted only if the ones are under 10% at 28 codes above it and over 90% at 28 codes below it (or at the DAC end), and the sampler then keeps that code. Otherwise input_modulated is set for the sampler and its earlier code is restored. The search also stops with input_modulated once the ones have stayed between 10% and 90% for 28 codes, since such a crossing fails the same check. PRBS7 carries 64 ones in 127 bits and never crosses 50%, so it ends this way.

At code 0 or 127 the search stays where it is. An offset beyond the DAC reach therefore never crosses, and the sampler times out after timeout_sampler words with its earlier code restored. Set timeout_sampler to cover a full search, which is 127 codes of cal_words + 16 words and two checks.

## Checker

The checker takes its seed from the last 7 or 31 bits of each received word and predicts the next word from it. After checker_lock consecutive words without errors and with a nonzero seed it is locked, and it then predicts each word from its own previous prediction. A locked checker counts each flipped bit once, and an all-zero stream never locks. Lock drops after checker_drop bits 15:8 consecutive words with more than checker_drop bits 7:0 errors, except while a scan runs. A drop, a rearm or a reset returns the checker to seeding, and a rearm also clears the counters.

The error count of a word is a population count with its own pipeline stage. While locked, each checked word adds its errors to the 32-bit error counter and one to the 32-bit word counter. Both saturate. The locked flag rises three clocks after the top captures the last error-free word that lock needs.

## Margin scan

A scan needs lock. It saves the code of sampler 2 × sub-receiver + parity, sets that parity's select to pass the sub-receiver alone and holds the checker's lock. It then steps the code from the start code to the end code, in either direction. At each code it skips 16 words and sums the checker's errors over scan_dwell words, and an error-free code updates the first and last error-free codes. At the end it restores the code, returns the select to voting and waits 16 more words before it releases the hold and sets scan done. No other code changes.

An error-free start or end code means that the eye reaches beyond the scanned range, so that end is not an edge and beyond_reach is set (engine_status bits 8 and 9 tell which end). At 100 µApp the eye at the sampler is wider than the DAC reach, so you scan at a lower photocurrent whose eye lies inside it. A scan started without lock, or with sub-receiver 3, sets scan done and refused and changes nothing. A scan that loses lock stops, restores the code and select, and sets refused.

## Verification

Every bench is self-checking and prints a count of failures. tests/test_rtl.py runs them, the Verilator lint and the synthesis check, and fails if a tool is missing. Run it with `make rtl-test`, and the synthesis check alone with `make rtl-synth`.

| bench | what it checks |
|---|---|
| tb/reset/reset_tb.sv | every output bit known in reset, after release and while each address is read |
| tests/faults/select_reset_missing.patch | the reset test fails on a copy whose voter selects have no reset |
| tb/unit/prbs_checker_tb.sv | generators against the project's first bits, PRBS7 lock at all 128 bit offsets and PRBS31 at six, lock time, error count of 1 to 128 flipped bits, saturation, lock drop at the limit, hold, all-zero stream, mode change with and without rearm |
| tb/unit/registers_tb.sv | reset values, read back of every writable bit, pulses, rearm on a mode change, counter capture, writes ignored while busy, status bit positions |
| tb/unit/sequencer_tb.sv | step order, each wait step's time-out and its length, sampler flags, a stale lock before the rearm |
| tb/unit/offset_cal_tb.sv | +30 mV and −30 mV trimmed within one code, search down from code 120, time-out beyond reach both ways, PRBS7 and PRBS31 flagged as modulated, time-out beyond reach with PRBS31 present |
| tb/unit/margin_scan_tb.sv | edges scanning up and down, beyond_reach at either end, probe count and its saturation, refusal, loss of lock |
| tb/unit/mazvote_logic_tb.sv | the top in a loop with the stand-in: six samplers trimmed, PRBS7 lock without errors, scan edges within 2 codes of the eye, beyond_reach at full swing, calibration with PRBS31 on the input, a sampler beyond reach with and without data |
| tb/synth_check.ys | yosys synthesis of mazvote_logic with no latch and no error, and its cell count |

The calibration and top benches close the loop around tb/unit/lane_standin.sv, a behavioural stand-in of the three sub-receivers, the voters and the deserialiser. Each sampler adds its own offset and Gaussian noise (1 mV rms here) to the signal and compares it with 1.6 mV × (code − 64), and the codes and selects reach the word two words late. It is not the project's model of the lane, so these benches show that the logic works, not what the lane's codes will be.

## Logic bench on the lane model

The logic bench, tb/logic/logic_bench.sv, closes the loop around the project's real-number lane model instead. The model's word and word_clk drive the logic, and the logic's six codes and two selects drive the model. The bench writes and reads the registers as a host would, on the falling edge of word_clk, and changes the model's light, offsets and divider phase between steps. It runs on the model's fixed test parameters (tests/cases/model_params.txt) with fixed PRBS and noise seeds. Those parameters stay put when the model fit rewrites the per-corner files, so the expected codes, eye and scan range of the bench stay valid. The ideal code of a sampler is the code whose threshold in the model's DAC table lies nearest the sampler's total offset.

| case | what it checks |
|---|---|
| 1 | the sequencer waits for bias_ok and then for input_unmodulated without touching a code, trims all six samplers on constant light within one code of the ideal code, sets cal_done, and on data_on locks PRBS7 with no errors in 512 words |
| 2 | PRBS7 locks with no errors from each of the model's four divider reset phases, and each phase moves the word clock by two bits |
| 3 | the same for PRBS31 |
| 4 | calibration with PRBS7 and with PRBS31 on the light flags input_modulated for all six samplers and leaves every code unchanged |
| 5 | a +30 mV offset on B even is trimmed within one code of its ideal code |
| 6 | a +250 mV offset on B odd ends in that sampler's time-out flag with its code restored, on constant light and again with PRBS31 present |
| 7 | lock drops on an all-zero stream, on +250 mV at every sampler and on PRBS31 sent in PRBS7 mode, an all-zero stream never locks, and the PRBS31 mode write relocks with no errors |
| 8 | at 30 µApp a scan of A even from code 36 to 92 finds both edges inside its range, within two codes of the model's eye, and holds lock, and a scan ending at code 64 inside the eye is flagged beyond reach |
| 9 | with A passed through both voters on constant light, stepping code0 by 20 codes either way moves the ones in the even word positions from 50% to 0% and 100%, while the odd positions stay near 50% |

The model's eye in case 8 is measured in the same run. The bench records sampler A's input at 8128 even decisions, averages it at each PRBS7 position and adds the model's Gaussian noise, which gives the expected errors at each code over one dwell. A scan reports its outermost clean codes, so the bench compares them with the median outermost clean codes that those expected errors give.

benches/logic.py builds the bench with Verilator and the reset test with Icarus in a run folder, runs both and prints the figures below. A failing case counts in failures and leaves the exit code at 0. A missing tool, a failed build or a missing figure exits with 1. Run it with `make logic`, or through signoff with `signoff sim signoff/mazvote.toml logic`. It takes about 90 CPU seconds, builds included.

| figure | meaning |
|---|---|
| failures | failed checks of the nine cases |
| cases | cases run |
| timeout_flagged | 1 when case 6 ended in the flagged time-out both times |
| reset_unknown_outputs | unknown output bits in the Icarus reset test |

The sign-off's planted fault checker_lock_stuck applies tests/faults/checker_lock_stuck.patch, whose checker never drops lock, to a copy and expects the logic_failures row to fail there. A unit test that ran the same patch through the bench was dropped, since the sign-off runs that case in every CI run.

### Codes on a fitted model

benches/find_codes.py runs the bench's start-up calibration alone on any parameter file, such as the model fit's file at a corner, and prints the six codes the logic finds:

```
python3 benches/find_codes.py build/run/model_fit_slow_hot/model_params.txt --rundir build/run/find_codes_slow_hot
```

It builds the bench with Verilator in the run folder and runs it with `+find_codes`, which skips the nine cases. The bench starts the sequencer, raises bias_ok, declares constant light at 100 µApp unmodulated, and waits at most 6 × 10400 + 256 words for the sequencer to reach data_on. It prints code0 to code5, codes_found (the samplers calibrated with neither a time-out nor an input_modulated flag), ideal_code for the model's offset, the words to cal_done and the CPU seconds. A missing tool, a failed build, a parameter fault or a calibration that never ends exits with 1. A sampler that failed keeps its earlier code, which is 64 after reset, so read its code together with codes_found. The steepness check of a crossing, under 10% ones 28 codes above it, fails for every sampler once the noise at the sampler input exceeds about 28 / 1.28 = 22 codes rms, so a parameter file with more noise than that gives codes_found = 0. With a window of 12 codes, as first planned, the fitted noise of typical, slow_cold and fast_cold (9.8 to 15.1 codes rms) flagged every sampler. tests/test_find_codes.py runs it on the fixed test parameters, expects six codes within two codes of the ideal code, and expects a garbled file to fail.
