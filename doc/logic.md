# Receiver logic

The logic takes the eight ping-pong banks of the four sub-lanes, turns each thermometer code into a 3-bit code, and decides a 16-bit word per clk_word period with a loop-unrolled DFE. A PRBS-15 checker follows the DFE. A training sequencer calibrates the VTCs, sweeps the clock delay and adapts the DFE thresholds, and then leaves the lane in mission mode. A register block on clk_word holds every setting, so the lane can also be loaded without training.

The RTL is in `rtl/`, one module a file, with `hebtime_rx_logic` on top.

| Module | Function |
|---|---|
| `bank_capture`, `thermometer_to_binary` | bank capture on both clk_capture edges, codes by counting ones |
| `dfe_unrolled` | loop-unrolled DFE, sixteen history thresholds |
| `prbs_generator`, `prbs_checker` | PRBS-15 source for loop-back, checker with lock and error count |
| `training_sequencer` | training states, settle waits, time-outs, status |
| `offset_calibration` | range and trim search of the four sub-lanes |
| `phase_sweep` | delay sweep and return to the eye centre |
| `threshold_adaptation` | level tracking under the level shifts, thresholds |
| `settle_window` | settle wait and counted window of the calibration votes and the sweep's flag counts |
| `register_block`, `delay_stepper`, `reset_sync` | registers, one-step delay walk, reset release |
| `clock_watchdog`, `synchroniser` | watchdog of clk_word on clk_reference, two-flop synchronisers |

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_capture | in | 1 | 200 MHz (clk200), rising edges aligned with clk_word |
| clk_word | in | 1 | 100 MHz (clk100) |
| clk_reference | in | 1 | 100 MHz from `reference_divider`, taken from the receive buffer ahead of clk_delay, asynchronous to the other two |
| rst_n | in | 1 | asynchronous assertion, released on the second edge of each clock |
| bank_a, bank_b | in | 28 | `bank_a[7k + i]` is a_i of sub-lane k, likewise for B |
| reg_addr, reg_wdata, reg_we | in | 6, 16, 1 | register write on the rising clk_word edge |
| reg_rdata | out | 16 | register read, combinational from reg_addr |
| trim | out | 20 | `trim[5k + j]` is trim_j of sub-lane k |
| ramp_range | out | 8 | `ramp_range[2k +: 2]` is the ramp range of sub-lane k (range0 is the lower bit) |
| delay | out | 6 | clock delay code, d0 is bit 0 |
| level_shift | out | 2 | bit 0 lvl_up, bit 1 lvl_dn |
| cal_en | out | 1 | VTC inputs tied to vref |
| data, data_valid | out | 16, 1 | decided word, bit 0 the oldest |
| status | out | 9 | see the status table |

## Capture and bit order

The A banks are captured on the rising edge of clk_capture and the B banks on its falling edge, so each half has its own 5 UI window. An A capture and the B capture after it are eight consecutive bits, A first. The pairs move on the falling edge, and at every clk_word edge the word register takes the last two of them.

| Word bits | Bank | Captured on |
|---|---|---|
| 3:0 | A | the clk_capture rising edge aligned with the previous clk_word edge |
| 7:4 | B | the falling edge after it |
| 11:8 | A | the rising edge half-way through the word period |
| 15:12 | B | the falling edge before this clk_word edge |

Bit 4n + k of the stream is sampled by sub-lane k, and `data[0]` is the oldest bit. The word boundary follows from the clk_word edges alone, so it is the same after every reset. The clk_word domain reads only registers that changed half a clk_capture period earlier, so it makes no difference which clock Verilator or a bridge delivers first when the two rise together.

A thermometer code becomes a code by counting its ones, so a bubble costs one code.

## DFE

A threshold is a code boundary in quarter codes (5 bits), and a bit decides 1 when 4 × code > threshold. The reset value 14 is mid-scale (3.5 codes), so codes 4 to 7 decide 1. The threshold of a bit is chosen by its history h = {d[n-1], d[n-2], d[n-3], d[n-4]}, so h[3] is the newest decision and threshold h sits at register 0x10 + h.

The word is split into four groups of four bits. A group's decisions depend only on the four decisions before it, so each group is a table of sixteen entries indexed by that entry history. The pipeline chains the tables and ends with the word for each of the sixteen possible values of the previous word's `data[15:12]`. Only a 16:1 select by the registered `data[15:12]` stays inside the loop.

| clk_word edge | Register |
|---|---|
| W | thermometer word from the capture pairs |
| W + 1 | all 256 comparisons and the four group tables |
| W + 2 | group 0, groups 0 and 1 chained, group 2, groups 2 and 3 chained |
| W + 3 | sixteen candidate words |
| W + 4 | `data`, selected by the previous `data[15:12]` |

With no clock-tree latency, bit j of the word registered at W was sampled at W − 24 UI + j UI, so a bit leaves the logic 73 to 88 UI after it was sampled. `data_valid` is high in mission mode once the clk_word domain has seen clk_capture out of reset (two edges) and five more clk_word edges have passed. Every word marked valid was therefore built from banks captured after reset.

## PRBS-15

The sequence is x^15 + x^14 + 1, so bit n is bit n − 14 XOR bit n − 15. The generator starts from all ones after reset and gives sixteen bits a word, bit 0 the oldest. Control bit 5 feeds the checker from the generator instead of the DFE, which checks the checker and the status path without a front end.

The checker needs no known phase. Until it locks, it compares every bit with the XOR of the received bits 14 and 15 places earlier, so a wrong bit raises up to three of these self-synchronised flags. After four words in a row without a flag it locks, loads the last fifteen received bits and runs free. When locked, errors are counted against the free-running sequence, one per wrong bit, into a saturating 16-bit count (register 0x0e). Lock is lost after four words in a row with four or more errors each, unless the sequencer holds it during threshold adaptation, when the received words can't be read. The checker runs only on words marked by the pipeline fill, in every mode.

A stream of zeros also satisfies the recurrence, so a dead lane, a stuck VTC or a lost clock could pass for a clean lane. A PRBS-15 never holds more than fifteen equal bits in a row, so a word of all zeros or all ones raises all sixteen flags. The checker also does not lock on a zero state, which would run free as zeros. Because the phase sweep counts the same flags, a dead lane leaves no clean code in the sweep.

## Training

Training starts when control bit 4 is written to one while bit 0 is zero, and it stops and returns to idle when bit 4 is cleared or bit 0 is set. A finished training stays in mission until then. Mission with bit 0 set loads the registers as they were written, without training, as the co-simulation wrapper does. While training runs, the sequencer writes the trim, range, delay and threshold registers, and any write to them from the register port is lost. cal_en and the level shifts at the outputs are the OR of the control bits and the sequencer's own.

1. The thresholds are set to mid-scale (14), and cal_en is raised. After the settle count (register 0x0f), the four sub-lanes are calibrated side by side, each exactly by the search of the specification: for ranges 0 to 3 a successive approximation of the 5-bit trim from zero, bit 4 first, where each bit is set, six words pass so that the banks hold codes converted with the new setting, and the majority of the next 32 codes of the sub-lane decides (a code of 4 or more is a one, 16 ones or more of 32 is a one, and a one clears the bit again). A result is at an end when the trim is 0 and the last decision was a one, or 31 and a zero. The kept range is the one whose trim is nearest 16 among the results off the ends, the lower range on a tie. A sub-lane with every range at an end returns to range 0 and trim 16 and sets its failure bit. cal_en then falls, and the settle count passes again.
2. The delay walks one code a word to code 0. At each of the 64 codes it waits nine words, the time a delay change takes to reach the checker's flags, and adds up the self-synchronised flags of the next 64 words. The sweep ends at the highest code (register 0x25, 63 at reset) or where the clock watchdog returns the code. The longest run of codes with no flag is kept, the first on a tie, and the delay walks back one code a word to its centre, rounded down (start + (length − 1) / 2). When no code is clean, the no-eye bit is set and the delay returns to code 32, or to the last code swept when that is lower.
3. The sequencer waits for the checker to lock, at most for the lock time-out (register 0x23), at mid-scale thresholds and the chosen delay.
4. Threshold adaptation holds the checker's lock and works on its free-running sequence, which gives each bit its true value and history. With lvl_up set, the ones of every history fall inside the codes, and a level per history moves one step toward the code of each one. With lvl_dn the zeros' levels do the same. Each phase lasts the adaptation count (register 0x22) after a wait of the settle count plus nine words, and a last such wait follows with both shifts off. The threshold of a history is the mean of its two levels, truncated, clamped to 0 to 31 and written every word. Truncation puts the threshold on the boundary nearest the mean, because boundary k serves every threshold from 4k to 4k + 3.
5. Mission: the hold is released, the error count is cleared, and `data_valid` rises.

A level is kept in unshifted quarter codes, in which code c of the unshifted curve is centred on 4c and its upper boundary sits at 4c + 2. The two shifts are unequal in a starved-inverter VTC, so a shifted code is not simply a fixed number of codes away. The shift table (registers 0x20 and 0x21) holds the boundaries of each shift at each range in unshifted quarter codes, as measured on transistors at the corner, and a code received under a shift is taken as the centre of its two shifted boundaries. Every threshold is therefore recentred on the trimmed zero whatever the two shifts are. Levels start at the shifted sign boundary of sub-lane 0's range, which is where they would be without ISI.

A shift can fall short of a polarity, as lvl_dn does for the zeros on the model at tt. The end codes 0 and 7 only bound their input, so they are taken on their only boundary, and a level whose samples all land there parks on it. A one level parked on the top boundary of the lvl_up row of sub-lane 0's range, or a zero level on the bottom boundary of its lvl_dn row (within half a quarter code), is replaced by its mirror when that lies further out. The mirror of the zero level of history h is 28 quarter codes less the one level of history 15 − h, and likewise for a one level, which holds for a linear channel centred on the trimmed zero at quarter code 14.

Each word, four of its sixteen bits vote, one from each sub-lane, in a group that moves on every word. The step is a quarter code for the first half of each phase and a sixteenth of a code for the second half, because a median tracked in whole steps ends on a random side of its dither.

Every stage (calibration, sweep, adaptation) has a time-out in words (register 0x24, 8192 at reset). A time-out, or a lock time-out, sets the time-out flag, records the stage in the detail register and stops the sequencer in idle, where it stays until control bit 4 is cleared. A failed calibration does not stop training, because a sub-lane with a residual offset can still decide its bits. When it can't, the lock time-out ends the training.

| Phase | Words | Nominal case |
|---|---|---|
| calibration | 2 × settle + 327 | 337 |
| phase sweep and lock | about 64 × 75 + 32 + walk back + lock | 5,011 |
| threshold adaptation | 3 × (settle + 9) + 2 × adaptation count | 1,066 |
| total | | 6,414 |

The nominal case is the `logic` bench's (RTL in Icarus), with the reset settle count of 5 and adaptation count of 512, which is 64.1 µs at 100 MHz.

| Status bits | Meaning |
|---|---|
| 2:0 | state: 0 idle, 1 calibration, 2 phase sweep and lock, 3 threshold adaptation, 4 mission |
| 3 | PRBS checker locked |
| 4 | calibration failure in at least one sub-lane |
| 5 | time-out |
| 6 | data_valid |
| 7 | training running |
| 8 | the clock watchdog returned the delay code |

With control bit 0 set, the state reads 4.

## Clock watchdog

clk_word and clk_capture come through clk_delay, so a delay code at which the line loses the clock would freeze the sequencer, its time-outs and the code itself. The watchdog runs on clk_reference, which `reference_divider` divides by eight from the receive buffer's output ahead of clk_delay. No delay code can stop it.

- The word domain toggles a heartbeat every second word and keeps a Gray copy of the stepper's code in a register of its own. Both cross to clk_reference through two-flop synchronisers. The code moves at most one step a word, so the synchronised code is always the old or the new one.
- A code becomes the last good code once clk_word has run eight heartbeats (16 words) on it. The watchdog arms on the first good code, so a clk_word that has not started after reset never trips it. The lane relies on this, because its dividers stay in reset while the wrapper loads the registers.
- After 32 reference cycles without a heartbeat, the watchdog takes the `delay` output over at the code it stopped on and walks it to the last good code, one step every two reference cycles.
- It then raises a request, which the word domain sees once clk_word runs again. The word domain loads the good code into its stepper and into register 0x04, ends a running phase sweep there and acknowledges. Only then is the output released, so the code keeps its value through the handover. The request and the acknowledge complete a four-phase handshake before the watchdog watches again.

Status bit 8 is set from the trip on, even while clk_word is still stopped. It stays set until training starts again or a reset, so the controller can tell that the sweep was cut. The `delay` select switches only while both of its inputs hold the same code, and clk_delay retimes the code on its own clock before decoding it.

In the sweep, the code that stopped the clock is never judged and joins no run. The sweep ends at the good code as if it were the highest code, and training goes on through lock and adaptation to mission. We go on rather than stop because the codes above the stop can't be used anyway, while the eye below them is often whole (the sweep spans more than 1.8 UI). When no code up to the stop is clean, the lock time-out ends training with the time-out flag. Where a corner is known to lose the clock, register 0x25 keeps the sweep below it from the start. Outside training the watchdog works the same way, and register 0x04 keeps the good code.

clk_reference is asynchronous to clk_word and clk_capture. Every path between them starts or ends at one of the synchronisers, apart from the request's code, which is held still from before the request until after the acknowledge.

## Registers

Every register is on clk_word and reads back what was written, with unused bits zero. Unmapped addresses read zero.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0x00 to 0x03 | trim of sub-lane 0 to 3 | 4:0 | 16 | read, write |
| 0x04 | delay code, the value the output walks to | 5:0 | 32 | read, write |
| 0x05 | control | 5:0 | 0 | read, write |
| 0x06 | status | 8:0 | 0 | read |
| 0x07 | delay code of the stepper, at the `delay` output unless the watchdog holds it | 5:0 | 32 | read |
| 0x08 to 0x0b | ramp range of sub-lane 0 to 3 | 1:0 | 0 | read, write |
| 0x0c | training detail | 7:0 | 0 | read |
| 0x0d | widest clean run of the sweep: first code (5:0), length (12:6) | 12:0 | 0 | read |
| 0x0e | PRBS error count, cleared by any write | 15:0 | 0 | read, write |
| 0x0f | settle words after each cal_en or level-shift change | 15:0 | 5 | read, write |
| 0x10 to 0x1f | threshold of history 0 to 15 | 4:0 | 14 | read, write |
| 0x20 | shift table pointer | 5:0 | 0 | read, write |
| 0x21 | shift table entry at the pointer, signed; a write moves the pointer on | 7:0 | see below | read, write |
| 0x22 | adaptation words of each shift | 15:0 | 512 | read, write |
| 0x23 | lock time-out words | 15:0 | 256 | read, write |
| 0x24 | stage time-out words | 15:0 | 8192 | read, write |
| 0x25 | highest code of the phase sweep | 5:0 | 63 | read, write |

The settle count at reset covers five time constants of the front end's vref filter (about 1 kΩ and 9.7 pF, 10 ns each). The `delay` output moves one step per word towards register 0x04, because a larger jump could give the clock dividers a runt pulse.

| Control bit | Meaning |
|---|---|
| 0 | mission mode, training bypassed |
| 1 | cal_en |
| 2 | lvl_up |
| 3 | lvl_dn |
| 4 | train |
| 5 | PRBS loop-back |

| Detail bits | Meaning |
|---|---|
| 3:0 | calibration failure of sub-lane 3 to 0 |
| 4 | no clean code in the sweep |
| 7:5 | stage that timed out (1 to 3) |

The shift table has 56 entries, entry 14r + 7s + k for range r, shift s (0 lvl_up, 1 lvl_dn) and boundary k (code k to k + 1). An entry is the input at which that shifted boundary sits, in unshifted quarter codes at the same range and trim. A write to 0x20 beyond entry 55 sets the pointer to zero, and the pointer wraps after entry 55. The reset entries are those of a ±120 mV shift at 15 mV a code, 4k + 2 ± 32.

## Training harness and bench

`benches/logic/training.py` trains the RTL on a front end of the model (`FrontEnd` in `model/frontend.py`) in Icarus with cocotb:

```
train(frontend_path, workdir, **limits) -> dict
```

The caller needs neither `benches/logic` nor the repository root on its own path, because `train()` adds both to its `sys.path` for the length of the simulation. The cocotb runner takes the simulator's `PYTHONPATH` from there and ignores one given in its environment argument.

`limits` may set `max_words` (12,000), `mission_words` (128), `settle_words`, `adapt_words`, `lock_timeout`, `stage_timeout`, `sweep_top` (the registers, at their reset values when left out), `reset_at_word` (a reset that many words into training, after which the harness loads the registers again and restarts) and `stop_above` (a delay code above which the testbench stops clk_word and clk_capture). The result holds `range`, `trim`, `delay`, `thresholds`, `status`, `words` (training words to mission or to the stop) and `trace`, the path of a CSV with the state, status, cal_en, level shifts, delay, checker flags, error count, trims, ranges and thresholds of every word and whether clk_word ran in it. It also holds the mission figures (`mission_errors`, `locked_words`, `valid_words`), the detail, eye and sweep top registers, the words with an unknown output, and the CPU seconds of the simulation. Everything is written below `workdir`.

`benches/logic/plot_trace.py TRACE PNG` plots a trace: ranges and trims, delay code, checker flags and thresholds against words, with the stages marked.

`benches/logic/tb_training.sv` runs the clocks and writes each bit into its bank 3 UI after it is sampled, A banks for the first four bits of each clk_capture period and B banks for the rest, as the ping-pong latches do. The reference clock has the word period at a phase of its own. A delay code above `stop_above` holds clk_word and clk_capture low from the next word on, and a code at or below it lets them run again, as a delay line that loses the clock at high codes would. The harness steps on `word_tick`, a copy of clk_word that never stops. Once a word, at its falling edge, the harness reads trim, ramp_range, delay, level_shift and cal_en and asks the model for the codes of the next sixteen bits with those settings (bit 4n + k from sub-lane k). The shift table is computed from the front end's boundaries at trim 16 with and without each shift, averaged over the sub-lanes, and written before training starts. Beyond the unshifted curve, unshifted quarter codes follow a straight-line fit of its seven boundaries.

The `logic` bench (`benches/logic/bench.py`) runs the Icarus reset test and seven trainings on synthetic front ends, and prints `failures`, `cases_run` and `unknown_outputs`. Every case has ±120 mV data (a 120 mV main cursor), offsets of 12, −20, 5 and −8 mV on the four sub-lanes and the model's default curves unless its row says otherwise. A threshold is within one code when it lies within 4 quarter codes of the midpoint of the mean ones' and zeros' levels of its history at the trained delay, converted through the trained unshifted curves.

| Case | Front end | Checks |
|---|---|---|
| reset_test | none (`tests/rtl/tb_reset.sv`) | no unknown output, every check passes |
| nominal | 15 mV post-cursor, two 20 mV neighbours | mission, no flag, lock and no PRBS error over 128 words, every sign boundary within 3 mV of zero, thresholds within one code |
| calibration_failure | as nominal, sub-lane 2 offset by 200 mV | failure bit of sub-lane 2 alone, failure and time-out flags, training stopped in idle within 8,000 words, sub-lane 2 at range 0 and trim 16, other boundaries within 3 mV |
| post_cursor | 30 mV post-cursor | mission and lock as nominal, thresholds within one code, histories that differ in the newest decision 12 to 20 quarter codes apart |
| eye_at_top | as nominal, delay from −0.3 to 1.59 UI | mission and lock, the eye of the next bit open at code 63, the chosen run ends below 63, delay within 0.1 UI of the eye centre |
| unequal_shifts | 20 mV post-cursor, two 10 mV neighbours, shifts +100 and −150 mV | mission and lock, thresholds within one code |
| reset_in_training | as nominal, reset at word 2,500 | outputs at reset values in reset, then as nominal |
| clock_stop | as nominal, clk_word stopped at any code above 40 | mission and lock as nominal, clk_word stopped once, at code 41, for at most 48 words and restarted at code 40, no code above 40 after that, no delay step larger than one code a word, watchdog flag set, the chosen run ends at or below 40, sweep top still 63 |

## Co-simulation

In the lane run the logic runs inside ngspice through d_cosim and Verilator. The bench-side wrapper `benches/cosim/lane_cosim.sv` has one input vector and one output vector, because vlnggen reorders ports.

| Vector bits | Signal |
|---|---|
| in[0] | rst_n |
| in[1] | clk_capture (clk200) |
| in[2] | clk_word (clk100) |
| in[30:3] | bank_a[27:0] |
| in[58:31] | bank_b[27:0] |
| in[59] | clk_reference |
| out[15:0] | data |
| out[16] | data_valid |
| out[36:17] | trim[19:0] |
| out[42:37] | delay[5:0] |
| out[44:43] | level_shift (lvl_up, lvl_dn) |
| out[45] | cal_en |
| out[53:46] | status |
| out[61:54] | ramp_range[7:0] |
| out[62] | status[8] |

The wrapper opens `lane_settings.txt` in the simulator's working folder when the simulation starts, so one library serves every corner and every trained setting. Each time rst_n rises it writes the settings through the register port, sets mission mode with training bypassed and lets the delay code walk to its setting on its own load clock, so the bench must hold the quad_divider and word_divider reset until the load has ended. The file format, the load timing and the rules for a bad file are in the lane bench note (`doc/notes/lane-bench.md`).

The library is built with `benches/cosim/build.sh [output folder]`, which defaults to `build/cosim/` and gives `build/cosim/lane_cosim.so`. It runs `ngspice -b vlnggen -- --timing lane_cosim.v -f lane_cosim.f` in the output folder. The wrapper needs `--timing` for its load clock. We patch two faults of the stock Verilator shim in a copy that comes first on vlnggen's sourcepath. Its bit masks are 32-bit, which corrupts bits 31 and up of both vectors, and it frees the Verilator context when setup returns, which crashes a `--timing` model on its first step.

In a deck, d_cosim lists each vector from its most significant bit, so the first input node is in[59] (clk_reference) and the first output node is out[62] (status bit 8). Every bridge delay is set, because XSPICE defaults to 1 ns, and an adc_bridge adds up to one time step of jitter to an edge. `benches/cosim/demo.sp` is a complete example.

## Tests

`tests/test_rtl.py` runs the Icarus testbenches in `tests/rtl/`, lints the RTL with Verilator `-Wall` and synthesises it with Yosys. Each testbench prints a pass and fail count. The testbenches share four includes in `tests/rtl/`, compiled with `-I tests/rtl`: the logic's port declarations (`logic_ports.svh`, also used by `benches/logic/tb_training.sv`), register reads and writes (`register_access.svh`), the 100 MHz clock and reset release of the block testbenches (`word_clock.svh`) and the check task with its counts (`checks.svh`).

| Testbench | Checks |
|---|---|
| tb_thermometer | all 128 thermometer patterns, bubbles included |
| tb_capture | codes and decisions of 1600 bits written at the bank times, two resets at different clock phases, clock latency of 0 and ±1.2 ns, and a broken order at 2.2 ns |
| tb_dfe | 4000 words of random codes against a bit-serial model, thresholds random, banded, extreme and history-shaped, every history seen |
| tb_prbs | generator against a bit-serial register, streams of zeros and of ones that flag every bit and never lock, lock, alignment of the expected bits and history, one count and three flags per wrong bit, hold, loss and return of lock, loss of lock when the lane dies and return when it recovers, a stream one bit late |
| tb_calibration | 40 sets of four offsets against a reference search, every eighth set with offsets beyond every range |
| tb_adaptation | thresholds of a 30 mV post-cursor under shifts of +105 and −135 mV, with noise, on two ranges whose table rows differ from the others, within 2 quarter codes, and again with lvl_dn at −60 mV or lvl_up at +60 mV, which leave the outer zeros or ones in an end code |
| tb_sweep | eight eye maps (one run, even run, run astride the top, cut run at the top, equal runs, code 63 alone, all open, none open), then a run cut by the highest code register and by a watchdog return, and no open code below either, never more than one step a word |
| tb_reset | no unknown output from reset onwards with or without clocks, reset values, register read and write, shift table, controls, status, delay walk, loop-back lock, clk_word stopped above code 12 (the delay returns to 10 one step at a time, no faster than one step every two reference cycles, and stays there, flag set), training on random banks and a reset in it |

`tests/test_rtl.py` also reads the clock stops of a short trace in `tests/cases/` and refuses garbled ones. `tests/test_logic_training.py` checks the quarter-code conversion and the shift table against known curves, that a missing or garbled front end and an unknown limit stop `train()`, that `train()` runs from a process without the harness folder on its path, and runs calibration alone on the RTL against a search in Python.

