# Model bench: block runs at a corner

The `model` bench measures the blocks it feeds to the model in its own decks, one ngspice thread each, through the corner's header and netlist. Three of its first choices did not hold, and this note keeps what we found and what replaced them.

## Delay map by stepping the code

We first stepped the delay code on one running line, three periods a code, and took the edges launched after each step. At tt the line takes 1.72 ns at code 0 and 3.53 ns at code 63, so an edge is in flight for up to three periods and a code must hold three to four periods before its edges land on a settled line. The run covered 240 ns of line and cost about 450 CPU-s at tt, and 34 codes still had an edge that saw the next code.

The bench now runs a few lines side by side, each at one code from the operating point (0, 16, 48, 63) plus one that steps from 31 to 32, and follows one rising and one falling input edge through every node. A stage's delay depends on the load cells on its own output and on the two nodes before it, so every code is summed from stages with the same three loads. Where no line has a stage with those loads, the stage takes the line with its own load throughout, plus the difference that the same pair of loads made at inner stages for an edge of the same direction. This costs about 135 CPU-s at tt.

Against the stepped run at tt_27C_1v80 (schematic), the composed map lies within −9 to +4 ps for the rising edge and −13 to −3 ps for the falling edge below code 32, and within −7 to +4 ps above it. Direct lines at codes 15, 16 and 23 differ from the composed map by 0.7 to 6.8 ps. A single boundary difference taken at the line's last node gave an odd-even ripple of about 10 ps, because that node drives the output stage, so only inner stages give differences now.

## Level shift on the reference ramp

lvl_dn loads the reference ramp, as trim does, and we expected it to add a fixed lead. At tt it added 81 ps at zero input and 98 ps at −50 mV (a run with one conversion at each), so the reference ramp's edge does not stay independent of the input. Both shifts are now swept over seven inputs on the whole chain. Each trim code is measured at two inputs, and its added lead is taken as linear in the input (0.027 ps/mV at trim 0, tt).

## TDC thresholds

Conversions spread over a sweep bracket each TDC threshold only as finely as their spacing, about 3 mV. The bench now probes both arbiter inputs of every stage. The arrival margin there is continuous in the lead, and the one decision point of the seven identical arbiters is found from all decisions pooled. Twelve unshifted conversions, whose leads are spread from below the first stage to above the last on a step off the stage spacing, keep the pooled margins apart and bring every stage to its threshold even where the VTC's gain is low (ff). At tt this brackets that point within 2.5 to 5 ps of margin, about 0.5 to 1 ps of VTC lead. A stage that no conversion reaches follows the others' straight line.

## Fixed lines at the slow corner

The fixed lines first ran four clock periods in a 10.5 ns run, and a line counted as losing the clock when its edges of the second and third periods differed by more than 20 ps. At ss_125C_1v71 the line's latency is 3.6 periods at code 48 and 4.1 at code 63, so both periods were still in the line's start-up. At code 48 the first output periods were 1.39 and 1.31 ns, and at code 63 the first output pulse stayed high over three input periods. The bench took both lines as lost, threw codes 33 to 63 away, and training saw half the delay range.

The lines now run ten periods and are then flushed for 7 ns. Every full-swing edge is counted at the line's input and output. A line passes the clock when every edge launched after its first output edge leaves it, and its stage delays are averaged over the last three periods driven. Edges lost while the clock starts are counted apart, because the buffer's AC coupling is still settling then and no code change in training starts a clock.

| Line (ss_125C_1v71) | Latency (periods) | Edges lost once full | Edges lost at start | Duty of the composed map |
|---|---|---|---|---|
| code 0 | 1.94 | 0 | 0 | 48.3 % |
| code 16 | 2.46 | 0 | 0 | 48.5 % |
| code 31 to 32 | 2.97 (at 32) | 0 | 0 | 48.3 % (code 31), 48.6 % (code 32) |
| code 48 | 3.58 | 0 | 0 | 49.6 % |
| code 63 | 4.12 | 0 | 4 | 55.7 % |

The figures come from the model bench at ss_125C_1v71 of 2026-12-21 (schematic, circuits as of 4c8320c); So the line passes the clock at every code at ss, and every code now goes to training. Over codes 0 to 63 the steps are 0.050 to 0.086 UI and the duty 48.1 to 55.7 %. The duty passes 52 % from code 58, and the worst phase spacing error is 0.042 UI at codes 1, 17 and 58, then 0.050 to 0.110 UI from code 59 to 63. Training at ss still keeps delay code 13, and the transistor lane on those settings compared 128 bits with no error and agreed with the model's eye height within +1.9 % (lane bench at ss_125C_1v71 of 2026-12-21, schematic, 1153 CPU-s with about eight simulations on the machine).

At code 63 the duty keeps falling while the buffer settles: in a run of twelve periods it read 59.2, 57.6, 57.3, 56.7, 56.3, 55.9 and 55.6 % from the second output period on, with the line's input at 50.6 to 50.3 %. A 25 ns run would read it lower still.

| Attempt (ss_125C_1v71) | Line decks (CPU-s) | Effect |
|---|---|---|
| four periods, stop at 10.5 ns (before) | 73 + 42 | codes 48 and 63 taken as lost |
| twelve periods, stop at 23 ns, last three of periods 7 to 9 measured | 144 + 89 | duty at code 63 55.56 %, largest step 0.0859 UI |
| ten periods, stop at 20.5 ns (kept) | 131 + 86 | duty at code 63 55.69 %, largest step 0.0859 UI |

The kept decks ran with about eight simulations on eight cores, so their CPU-s read high. The first line deck still peaks at 2.3 GB. The block runs of the whole bench took 558 (tt), 599 (ss) and 688 CPU-s (ff) in these runs, against 447, 432 and 602 in the clean-clone run of bd35127 before the change. At tt and ff no line lost an edge, the steps were 0.035 to 0.058 UI (tt) and 0.026 to 0.036 UI (ff), and the duty 49.3 to 49.9 % (tt) and 49.8 to 50.2 % (ff).

## Cost of the block runs

The conversion and noise runs cost 230 to 404 CPU-s a corner against a budget of 90 CPU-s, and the bench runs three times in CI. At tt the curves (82 conversions of the chain without the TDC's lines) took 112 CPU-s, the level shifts and TDC thresholds (28 conversions of the whole chain) 136 CPU-s and the noise run 18 CPU-s. A whole-chain conversion costs 4.9 CPU-s and one without the TDC's lines 1.4 CPU-s.

| Attempt | tt (CPU-s) | ss (CPU-s) | Effect on the figures |
|---|---|---|---|
| as before | 266 | 301 | |
| level shifts on the chain without the TDC's lines, TDC thresholds from the 12 spread conversions alone (worked from the tt run) | about 221, estimated | | thresholds moved by up to 1.5 ps of lead and their bracket widened from 6.5 to 17 ps |
| device bypass in both conversion runs, noise at 10 points a decade | 177 | 230 | zeros moved by −0.46 to −0.03 mV at tt and −1.12 to −0.99 mV at ss, the threshold bracket went from 6.5 to 6.2 ps (tt) and from 2.0 to 3.8 ps (ss), noise moved by 0.3 % |

The attempt with level shifts on the lighter chain was dropped, because the level-shift conversions carry most of the arbiter margins that place the thresholds. The bench now runs with bypass. Bypass in the curve run alone moved the zeros by up to 0.46 mV (tt) and 0.40 mV (ss) against the same thresholds, and the rest of the shift at ss comes from the thresholds. Every move stays inside the thresholds' own bracket, which is 1 to 2.5 mV of input. The figures come from the block runs alone, at tt_27C_1v80 and ss_125C_1v71 with the kit's corner models and no mismatch, run outside sign-off on the same header and netlist before and after the change. ff has not been run.

The runs still cost twice the budget. The curves need 13 inputs and 6 trim conversions a range, and the thresholds need whole-chain conversions, so a further cut must come from a cheaper conversion rather than from fewer.

The clock deck now runs the lane's own clock path with four conversion chains (note on the model's agreement with the lane). In one deck with the five fixed lines it held 5.3 GB at ff, which five sign-off jobs at once can't hold in 24 GB, so the lane path runs as a deck of its own after the fixed lines, and the bench resamples both runs on the union of their time points. At tt_27C_1v80 (model bench of 2026-12-20, schematic) the fixed lines took 158 CPU-s and the lane path 122 CPU-s in 1.6 GB, and the block runs 494 CPU-s in all. The eye was 255.3 mV and 0.875 UI, as before the split.

## Where the time and memory go

We ran every deck of the tt_27C_1v80 bench again outside sign-off with `rusage all`, on the same header and netlist, while other simulations shared the machine. CPU-s then vary by up to a third from run to run, so only decks run side by side are compared below.

| Deck | Transistors | Accepted / rejected time points | CPU-s | Peak memory |
|---|---|---|---|---|
| curves, chain without the TDC's lines, 84 conversions | 241 | 18,104 / 6,844 | 98 | 228 MB |
| level shifts and thresholds, whole chain, 28 conversions | 523 | 6,710 accepted | 98 (in the bench) | 439 MB |
| noise, chain and clock path in one deck | 1,446 | five operating points | 14 (92 at ff) | 1,175 MB |
| five fixed lines in one deck | about 5,100 | 839 / 245 | 201 | 3,805 MB |
| lane path with four chains | 2,042 | 1,420 / 484 | 89 | 1,559 MB |

Memory follows the transistor count at about 0.75 MB a transistor, almost all of it the kit's model cards, which ngspice copies into every instance. A run's length and its saved vectors hardly count. Time is spent in the device loads (about 70 %), and a conversion costs about 220 time points whatever the chain, so a whole-chain conversion costs about four times one without the TDC's lines.

## Fixed lines in two decks

The fixed lines now run as two decks, c0, c16 and the carry line in one (2.3 GB) and c48 and c63 in the other (1.5 GB). Their clock stops low after the four periods whose edges are measured, and the run still ends at 10.5 ns, so the slowest line lands its measured edges. A later edge can't move an earlier crossing, and the stopped run differed from the same decks with the clock running throughout by at most 0.7 ps anywhere in the map. Line c0 keeps its own clock to the end, because the buffer and stage slews for the jitter are averaged over every crossing, and the clock buffer's AC coupling (about 40 ns) is still settling. With c0 stopped too the buffer slew fell by 7 % and the jitter rose from 1.448 to 1.512 ps at tt.

Splitting the deck moves the delay map by more than a picosecond, because ngspice places its time points for the whole deck and the default tolerances leave about 0.1 % of a line's delay. We ran the five lines again at `reltol=1e-4` (2.4 times the CPU) as a reference.

| Lines (tt_27C_1v80, schematic, lane path of the old bench) | CPU-s | delay_code0_ps | Hold after the source, codes 0 to 24, against the old deck | Against the reference |
|---|---|---|---|---|
| five in one deck (old) | 201 | 1724.1 | | up to 3.8 ps, rms 1.75 ps |
| two decks, clock throughout | 160 | 1723.8 | up to 1.5 ps | |
| two decks, clock stopped, c0 throughout (kept) | 147 | 1723.8 | up to 1.8 ps | up to 2.4 ps, rms 1.26 ps |
| c16 and carry, then c0, c48 and c63 | 128 | 1726.7 | up to 2.1 ps | up to 3.6 ps, rms 1.55 ps |
| c0, then c16 and carry, then c48 and c63 | 118 | 1726.0 | up to 2.5 ps | |
| `reltol=1e-4`, two decks, clock throughout | 325 | 1716.4 | up to 3.8 ps | |

So a sub-picosecond bound on the map can't be shown for any change of the decks, since the old map itself lies up to 3.8 ps from the tighter run. The kept decks lie nearer to the reference than the old deck did. At the trained codes (5 to 16) the holds moved by up to 1.4 ps (0.002 UI), which the lane's model agreement (±20 % of eye height) doesn't see. The lane path deck is unchanged, so its holds at code 0 are those of the old bench.

Since then the clock runs ten periods in both decks, and every line is flushed (section on the fixed lines at the slow corner).

## Noise in two decks

In one deck the chain and the clock path never reached an operating point without gmin stepping at ff_n40C_1v89, and the deck ran five operating points (an `op` no analysis used, the tracking gain and three noise runs), which took 72 to 92 CPU-s. The chain (tracking gain and the hold capacitors' noise) and the clock path (buffer and one stage) now run as two decks without the spare `op`. At ff they took 6.7 and 3.9 CPU-s against 92 for the one deck side by side, and gave the same tracking gain, the same buffer and stage noise and the hold capacitors' noise within 0.005 %.

## Noise at the crossings

The ramps, a stage of each kind of the time amplifier and the arbiter run in a third noise deck (model description, section on noise). We first found each crossing by a DC sweep of the input from 0 V to the supply in 2 mV steps, with `meas` and `alter` between the sweeps. At ss_125C_1v71 the six sweeps took 290 CPU-s, and the measured levels were lost as soon as the next sweep opened a new plot. A servo that holds each input through a 1 kH choke replaced the sweeps. Its operating points then needed gmin stepping every time (27 CPU-s for an `op` and six `.noise` runs), and a `.nodeset` of every servoed input and output at mid-rail brought the deck to 3 CPU-s with the same noise to 1e-5. The outputs sit within 2 mV of mid-rail. At ff_n40C_1v89 the operating points still stepped gmin, and the deck took 11 CPU-s. With the model_ramp_capacitor_width fault applied to a copy, the bench ran through at ff_n40C_1v89 with 3.10 mV of noise (time amplifier 2.86 mV) and an eye height of −1241.6 mV, so the fault is still caught there; tt and ss were not rerun with the fault.

| Term (model bench of 2026-12-21, schematic) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| hold (mV rms) | 0.263 | 0.287 | 0.244 |
| ramps and threshold inverters (mV rms, ps of lead) | 0.669, 0.360 | 0.951, 0.814 | 0.783, 0.131 |
| time amplifier (mV rms, ps at its output) | 0.733, 2.360 | 0.734, 3.236 | 1.741, 1.886 |
| sign arbiter (mV rms, ps) | 0.142, 0.457 | 0.179, 0.788 | 0.242, 0.262 |
| total (mV rms) | 1.036 | 1.248 | 1.940 |
| VTC gain (ps/mV) at the kept range, time-amplifier gain | 0.538 (range 2), 5.99 | 0.855 (range 1), 5.15 | 0.168 (range 3), 6.46 |

## Attempts not kept

| Attempt (tt_27C_1v80 unless named) | CPU-s | Effect |
|---|---|---|
| device bypass in the fixed lines | one line 31.7 to 26.7, two decks 105 to 102 | map moved by up to 0.7 ps |
| code 0 from the lane path's own line, four fixed lines | about 20 less, estimated | delay_code0_ps −3.3 ps, holds after the source up to 4.7 ps below code 25 |
| a clock buffer run throughout in the lane path, for the buffer slew | lane path 94 to 133 | lane holds moved by up to 0.9 ps |
| device bypass in the lane path | 88.6 to 75.9 | lane holds moved by 0.2 to 0.5 ps |
| curves at `trtol=3` | 98 to 73 (39 % fewer time points) | leads up to 1.4 ps, amplified leads up to 12.7 ps |
| TDC run on the amplifier outputs and reset recorded in the lighter chain | 98 to 118 (42 + 76) | zeros −0.9 to −1.9 mV, threshold bracket 6.2 to 2.9 ps |
| 6 of the 12 spread conversions (worked from the tt run) | about 21 less | thresholds up to 1.1 ps of lead |

The TDC on recorded inputs costs as much as the whole chain, because the recorded waves keep its time points as dense as the chain's. The level shifts and thresholds at ss run twice, at range 0 and then at range 1, when the thresholds move the range that calibration keeps.

## Cost after the change

The model bench ran at three corners with sign-off (`signoff sim`, schematic, commit 812b50a, two benches at once on a machine shared with other simulations) and is compared with the clean-clone sign-off run of 3d59e3a, whose circuits and model bench were those before the change.

| Deck | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| curves | 95 | 93 | 76 | 82 | 98 | 99 |
| level shifts and thresholds | 88 | 83 | 85 + 71 | 66 + 70 | 88 | 99 |
| noise (one deck, then chain and clock) | 12 | 2 + 5 | 13 | 2 + 4 | 72 | 7 + 4 |
| fixed lines (one deck, then two) | 176 | 95 + 52 | 150 | 68 + 44 | 241 | 131 + 69 |
| lane path | 112 | 117 | 93 | 96 | 170 | 194 |
| block runs (block_cpu_s) | 483 | 447 | 488 | 432 | 669 | 602 |

The largest ngspice process now holds 2.3 GB (the first line deck) at every corner, against 3.8 GB before. The chain's noise deck holds 455 MB and the clock's 697 MB, the lane path 1.6 GB and the conversion decks 223 and 444 MB.

Every conversion figure (zeros, LSBs, trim steps and reach, level shifts, time-amplifier gain, thresholds) is unchanged at all three corners, because those decks are unchanged. The trained settings are the same at every corner. The jitter moved by −0.4 to +0.9 %, because the slews now come from a deck with other time points, and the delay map by the split's own amount (section above).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| eye_width_ui | 0.875 | 0.875 | 0.84375 | 0.84375 | 0.89062 | 0.89062 |
| eye_height_mv | 255.30 | 255.28 | 226.01 | 226.01 | 281.91 | 281.91 |
| noise_mv_rms | 0.26299 | 0.26299 | 0.28719 | 0.28719 | 0.24352 | 0.24353 |
| jitter_ps_rms | 1.4480 | 1.4443 | 2.3975 | 2.3889 | 0.84613 | 0.85393 |
| delay_code0_ps | 1724.1 | 1723.8 | 2431.5 | 2431.5 | 1299.9 | 1300.9 |
| delay_code63_ps | 3534.7 | 3537.1 | | | 2487.9 | 2490.0 |
| max_step_ui | 0.05844 | 0.05807 | 0.07148 | 0.07203 | 0.03584 | 0.03655 |
| min_duty_pct | 49.025 | 49.134 | 47.922 | 47.921 | 49.744 | 49.738 |
| max_phase_spacing_error_ui | 0.01964 | 0.01962 | 0.04308 | 0.04303 | 0.02040 | 0.01863 |
| carry_31_32_steps | −1.59 | −1.47 | 1.29 | 1.31 | 1.04 | 1.05 |
| hold after the source at the trained code (9, 13, 14) | | 0 to 0.41 ps later | | 0.06 to 0.48 ps earlier | | −0.36 to +0.16 ps |

The block runs still cost about five to seven times the budget. The conversion decks are now the largest part, and both a cheaper conversion and fewer conversions moved the figures (attempts above). The lane path can't be shortened either, because its holds still drift by up to 4 ps from one conversion to the next after 4.5 ns, and their mean over the run is what the model takes.

## Bank clock of a conversion

The bench read each conversion's stage decisions at the first rising bank clock within four UI of its phase edge. With the bank clock delayed through the replicas of the time amplifier's slow stage (note "Timing generator: bank clock delay"), the edge at ss_125C_1v71 comes 2586 ps after the phase edge, 86 ps past the next one, while en rises 296 ps after it. The four-UI span then missed the conversion's own bank clock and took the previous conversion's instead, which rises 86 ps into the span. No arbiter input had risen before that edge, so no margin was found, and the bench stopped with "the arbiters decided one way in every conversion".

The circuit captures correctly. At its own bank clock every code was at the rails, with the last arbiter decision at least 441 ps earlier, and the TDC outputs held for another 566 ps (table below).

The bench now takes the first bank clock edge after en falls (the window's end) and before en rises again, and fails when there is none. The span for the VTC and time amplifier edges is still four UI from the phase edge.

Model bench, schematic, 21 Dec 2026, with the timing generator and time amplifier as in "Timing generator: bank clock delay" and "Time amplifier: reset of the first stages":

| Figure | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| bank clock after the phase edge (ps) | 2433 | 2586 |
| last decision before it, least (ps) | 737 | 441 |
| TDC outputs held after it, to 90 % of vdd (ps) | 406 | 566 |
| threshold_bracket_ps | 7.22 | 3.46 |
| eye_width_ui | 0.875 | 0.859 |
| eye_height_mv | 241.6 | 212.2 |
| noise_mv_rms | 1.064 | 1.494 |
| jitter_ps_rms | 1.460 | 2.412 |

At tt the edge lies inside the four UI, so the change reads the same edge there. The ff corner and the lane bench were not run with the change.

## Trim points and the VTC's third cut

With the VTC's third cut the bench stopped at ss_125C_1v71 on range 0's curve: "the lead with an added offset is not monotonic in the input". Two things were behind it, both seen in the curve deck of that run (schematic, 2026-12-21).

- A conversion keeps part of the input before it. The first trim point of each code came straight after the sweep's last input (+217 mV) or after another trim point up to 130 mV away. Each trim conversion now follows a settling conversion at its own input and code, and the pair shows the memory directly: at range 1 the settling conversion at +27 mV after +217 mV read 52.1 ps and the trim conversion after it 40.8 ps, that is about 30 mV of the 190 mV step at the curve's 0.37 ps/mV there.
- The trim was modelled as a lead offset linear in the input. The third cut's trim steps the held reference through a MIM divider, which moves the input at which a lead is reached, and range 0's curve flattens towards −100 mV at ss (0.13 ps/mV at the sweep's end against a fitted offset slope of −0.15 ps/mV for trim 15). A trim is now an input shift linear in the input, taken from the two conversions of each code through the trim-16 curve, so the trimmed curve is the trim-16 curve itself with its input moved and scaled, and stays monotonic wherever the scale stays above −1.

The decks also take 200 gmin steps, as the conversion and offset benches do, because at ff_n40C_1v89 dynamic gmin stepping fails on them and ngspice's fallback starts the transient with the VTC's bias near ground. The first falling stage of each time-amplifier line is now its own cell, `time_amp_first`, which the bench takes as a falling stage.
