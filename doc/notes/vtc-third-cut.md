# VTC third cut

`circuits/vtc.spice` is the VTC's third cut, with its bias cell `circuits/vtc_bias.spice`. It keeps what the second cut got right: the held nodes are boosted by a MIM plate once both switches are open, every step applied to a held node (boost, built-in lead, trim and level shifts) is a ratio of one MIM unit, the ramp current comes from the bias cell, and the plates move only after both switches of a side have opened. The ramps themselves are new. Both pair devices now sit on one common tail with nothing between their sources, so the gain comes from the tail current and the pair's own gm/ID instead of being divided down by a degeneration resistor. The clocks that open the switches and lift the plates were resized, so the ramps start about 100 ps earlier at ss. The cell's ports and the probed node names (held_in, held_ref, ramp_in, ramp_ref, track_in, start, stop) are unchanged.

## Design

Every conversion runs in four steps.

1. Track. Both held nodes follow their sources through the low-threshold switches. The foot under the pair is open and the ramps are precharged, so no current flows.
2. Hold. The pmos switches open two gates after the clock pin (clk_b, then a NAND of clk_b, the cal select and late_b), and the nmos switches one gate later. late_b falls once hold_ref and clk_buf are both high.
3. Plates. late_b drives both boost plates up. Each held node rises by about a quarter of vdd, and the trim, built-in lead and level-shift capacitors step with their plate.
4. Ramps. The ramp clock is taken from the reference boost plate through a NAND with clk_buf, so the ramps start once the plates have nearly settled. The precharge opens and the foot closes at the same edge. The held difference splits the tail current between the two sides, and each side discharges its own ramp into a threshold inverter skewed high.

At the end of the conversion the clock's falling edge raises late_b through clk_buf, the plates fall and the ramps precharge at once. The switches close only after late_b has risen, so a plate step returns to its own held node and not to the pad or to vref.

| Block | Devices | Reason |
|---|---|---|
| bias (`vtc_bias`) | 19 um high-po resistor into an 8/1 um diode nfet, 40 MIM units of decoupling | roughly 50 uA at tt (57 uA with 16.5 um by a DC operating point), enough for vbn to come up within a few ns from a low start (see "Fold-back at ff range 0 in the model bench"); the length places the chain's centre between ranges 1 and 2 over the nine corners (see "Bias and the range over the corners") |
| tail | 40, 53, 66 or 79 fingers of 0.5/1 um at ranges 0 to 3, each a sixteenth of the diode | steps of about 1.33, 1.25 and 1.20 in current, which move the lead by about 1.6, 1.3 and 1.2 at tt |
| foot | 12/0.15 um nmos between the pair's sources and the tail | closes with the ramp clock |
| pair | 2/0.3 um nmos on each side, sources joined | strong inversion, so that the tail is not fully steered over ±200 mV plus the built-in lead and trim |
| ramps | 2 um precharge, 2/0.42 um threshold inverter, 1 fF of wire | a light node, so that a low tail current still gives a short ramp |
| boost | 11 units on each held node, 24/8 um plate drivers | headroom for the pair and the tail |
| built-in lead | 2 units on the input side's boost plate | about 34 ps of lead at range 1, tt |
| trim | 31 binary units into a node coupled to held_ref by 4 units, with 18 fixed units on that node | unchanged, about 2.5 mV a code |
| level shift | 4 units on the reference side (lvl_up), 5 on the input side (lvl_dn) | unchanged, about ±140 mV |
| clocks | clk_b 8/6 um, clk_buf 12/6 um, hold_ref NAND 16 um pmos, late_b NAND 14 um nmos stack, ramp-clock NAND 4/6 um | see "Reasons" |

## Reasons

- The lead is the difference of two ramp times that go as 1/I, so the gain is roughly the ramp time times the pair's gm/ID. The built-in lead is a fixed voltage (about 95 mV of equivalent input with two units), so at the range that calibration keeps, where the lead is near the chain's centre, the gain is set by the built-in lead alone: 0.28 to 0.36 ps/mV at the locked corners. The second cut's four units and its degeneration resistor gave 0.20 to 0.25 ps/mV.
- The degeneration resistor set a linear range of about ±800 mV, far beyond what the converter sees, and took half of the gain with it. Without it, a 2/0.3 um pair at about 100 uA a side still keeps a start and a stop edge from −200 to +200 mV at every range and corner run.
- A ramp now carries only its pair and precharge drains, the threshold inverter's gate and 1 fF of wire. At range 1 the tail carries 53 fingers' current, where the second cut ran 39 on each side, which raises the pair's gm/ID, and the ramp stays short.
- In the second cut the plates waited on clk_buf, not on hold_ref: clk_buf rose 116 ps after the clock at ss, behind hold_ref at 89 ps. A wider clk_buf, a wider reference hold NAND and late_b NAND, wider plate drivers and a faster ramp-clock NAND bring the ramp clock from 372 to about 275 ps after the clock at ss (timing deck, range 1). The gates that had more drive than their load needed (the input and cal hold NANDs, the track inverters and the switch-clock stacks) were made smaller. With the second cut's bias cell the cut took 2.33 pJ a conversion at tt against the second cut's 2.35 pJ (vtc bench).

## Results

Every figure below comes from one `signoff sim` run on 2026-12-21, on the schematic of this cut (transistors with junction areas and estimated wire loads, no layout), except where 36 always-on tail fingers are named. That was the cut one step before this one, with everything else the same.

### vtc bench

The bench now runs eight converters. Pass 1 adds −200 and +200 mV at trim 16 at every range, and prints `monotonic_r0` to `monotonic_r3` and `monotonic_every_range`: the lead must rise over −200, −60, −30, 0, +30 and +200 mV, with both edges present, at each range. A failed edge measurement now reads as a missing edge instead of keeping the previous value.

Figures at the range kept unless a range is named. The second cut's figures (its note, the same bench with six converters) are given for tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89 in the last column.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | second cut, tt / ss / ff |
|---|---|---|---|---|
| lead at zero input and trim 16, ranges 0 to 3 (ps) | 54.2, 33.8, 25.4, 21.3 | 63.0, 41.9, 33.0, 28.4 | 44.0, 26.6, 18.9, 15.4 |  |
| gain, ranges 0 to 3 (ps/mV) | 0.59, 0.36, 0.27, 0.22 | 0.70, 0.45, 0.35, 0.30 | 0.47, 0.28, 0.19, 0.16 |  |
| range_kept | 1 | 2 | 1 | 1 / 2 / 1 |
| gain (ps/mV) | 0.365 | 0.348 | 0.282 | 0.246 / 0.195 / 0.213 |
| trim_step_mv | 2.56 | 2.43 | 2.55 | 2.78 / 2.86 / 2.69 |
| trim_lo_mv, trim_hi_mv | −39.4, +40.1 | −39.5, +35.9 | −38.1, +41.0 |  |
| shift_up_reach_mv, shift_dn_reach_mv | +143.5, −146.5 | +141.2, −135.9 | +142.6, −149.9 |  |
| lead at −200, +200 mV (ps) | −74.1, +82.6 | −79.5, +80.9 | −53.2, +64.5 |  |
| monotonic, monotonic_every_range | 1, 1 | 1, 1 | 1, 1 |  |
| clk_to_stop_ps | 380 | 463 | 282 | 422 / 516 / 317 |
| clk_to_start_m200_ps | 431 | 525 | 317 | 434 / 531 / 325 |
| cal_err_mv | −0.86 | −0.28 | −1.96 |  |
| kick on the held input, on vref (mV) | 9.4, 0.27 | 7.3, 0.23 | 12.2, 0.36 | 10.8, 0.30 / 8.5, 0.25 / 14.8, 0.53 |
| energy_pj | 2.53 | 2.41 | 2.68 | 2.35 / 2.28 / 2.43 |

At the crossed corners (`signoff sim benches/crossed/crossed.toml vtc`, same day), with 36 always-on tail fingers:

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|
| lead at zero input and trim 16, ranges 0 to 3 (ps) | 108.3, 65.0, 45.4, 36.0 | 45.2, 29.1, 22.6, 19.3 | 59.3, 40.5, 32.3, 28.0 | 71.5, 40.2, 25.5, 18.7 | 51.9, 31.6, 23.1, 19.2 | 77.5, 44.2, 31.2, 25.3 |
| range_kept | 3 | 1 | 2 | 1 | 1 | 2 |
| gain (ps/mV) | 0.342 | 0.372 | 0.399 | 0.361 | 0.329 | 0.342 |
| trim_step_mv | 2.55 | 2.46 | 2.57 | 2.40 | 2.45 | 2.72 |
| trim_lo_mv, trim_hi_mv | −41.7, +37.4 | −35.6, +40.6 | −36.5, +43.1 | −40.4, +34.0 | −38.4, +37.5 | −40.4, +43.8 |
| shift_up_reach_mv, shift_dn_reach_mv | +146.3, −134.8 | +135.9, −140.7 | +138.8, −139.4 | +146.3, −145.9 | +142.2, −146.9 | +145.9, −146.9 |
| lead at −200, +200 mV (ps) | −84.7, +79.5 | −81.5, +80.4 | −95.3, +85.9 | −65.5, +86.3 | −63.6, +75.6 | −76.2, +78.0 |
| monotonic, monotonic_every_range | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| clk_to_stop_ps | 452 | 382 | 462 | 311 | 387 | 368 |
| clk_to_start_m200_ps | 516 | 445 | 538 | 348 | 428 | 426 |
| energy_pj | 2.28 | 2.36 | 2.30 | 2.81 | 2.49 | 2.56 |

Every corner run has a start and a stop edge from −200 to +200 mV at every range, and the lead rises with the input there. The trim step stays within 2.40 to 2.72 mV and the level shifts beyond ±134 mV at all nine corners. ss_n40C_1v71 keeps range 3, one short of a spare range on the slow side. With the kept 40 fingers only ss_n40C_1v71 and ff_125C_1v71 were rerun: ss_n40C_1v71 keeps range 3 (leads 92.3, 57.9, 42.1 and 34.2 ps at ranges 0 to 3, trim step 2.54 mV, every range monotonic), and ff_125C_1v71 now keeps range 0 (38.7, 26.6, 21.4 and 18.7 ps, trim step 2.42 mV), which misses vtc_range_kept there. The other four crossed corners were not rerun.

### conversion bench

With the time amplifier's reset fix and the bench's 10 ps largest step (notes "Time amplifier: reset of the first stages" and "Conversion bench in steady state"), `signoff sim`, 2026-12-21:

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| range kept, trim | 1, 18 | 1, 15 | 1, 22 |
| trim found at ranges 0 to 3 | 5, 18, 31, 31 | 4, 15, 25, 31 | 6, 22, 31, 31 |
| zero_mv | +1.09 | +2.66 | +0.16 |
| code1_mv | −33.0 | −29.1 | −37.3 |
| code6_mv | +37.7 | +50.2 | +30.7 |
| time_ns | 1.556 | 1.917 | 1.258 |
| margin_ps | 651 | 388 | 873 |
| zero_spread_steps | 0.125 | 0.125 | 0.55 |
| ta_reset_mv | 23.1 | 39.2 | 24.4 |

Every row of the conversion bench is met at the three locked corners. The second cut read a time of 2.127 ns and code6 at +66.1 mV at ss_125C_1v71. At the bench's old 20 ps step this cut's spread read 1.94, 1.12 and 1.79 trim steps, most of it the step's integration error.

The time is that of the slowest conversion just past a final bracket, where the arbiters resolve slowest, so it moves with the point at which a bisection ends.

A scratch deck of three converters at tt_27C_1v80 (range 1, trim 16) shows that a conversion depends on the one before. After a conversion at −200 mV a conversion at zero input read 1.21 ps less lead than one that followed zero input, and after +200 mV 2.42 ps more, that is −3.0 and +5.9 mV at 0.409 ps/mV. The conversion after that agreed within 0.15 ps. The second cut gave −3.0 and +5.9 mV in the same deck, so this comes from the track and hold and not from the ramps. The held node starts each track period from its boosted, ramp-disturbed level and has about 340 ps (tt) to settle once the switches close. This cut closes its switches 288 ps after the clock falls at tt, against 230 ps for the second cut, because its clk_buf and late_b pull-up are smaller. We did not trace how much of the spread between sub-lanes comes from this and how much from the sub-lanes' different histories in the bench.

The model bench sees more of this at ss_125C_1v71. There each trim point now follows a conversion at its own input and code, and at range 1 a conversion at +27 mV read 52.1 ps straight after +217 mV and 40.8 ps one conversion later, about 30 mV of the 190 mV step at the curve's 0.37 ps/mV there (note "Model bench: block runs at a corner").

### model bench

The lane bench's model runs, with the model's reworked noise terms (note "Ramp noise of an integrating node") and the trim points read after a settling conversion (note "Model bench: block runs at a corner"), `signoff sim`, 2026-12-21:

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| model_eye_width (UI) | 0.875 | 0.844 | 0.875 |
| model_eye_height (mV) | 220.4 | 160.4 | 244.9 |
| noise (mV rms): hold, ramp, time amplifier, arbiter | 0.24, 2.13, 0.69, 0.31 | 0.25, 2.14, 0.67, 0.44 | 0.23, 2.66, 0.45, 0.18 |
| sign boundary at trim 16, ranges 0 to 3 (mV) | −27.3, 6.3, 45.0, 83.9 | −27.6, 0.2, 28.8, 54.2 | −26.6, 12.4, 66.2, 122.9 |
| trained range, trims | 1; 18, 18, 18, 18 | 1; 13, 13, 16, 16 | 1; 21, 20, 21, 21 |
| transistor lane: errors in 128 bits, model_agreement | 0, +2.4 % | 0, +6.2 % | 0, −0.2 % |

With the old stationary noise terms the bench read an eye of 6.8 mV at tt (16.8 mV rms on the ramps) and stopped at ss on range 0's curve.

With 36 fingers always on (ranges 0 to 3 at 36, 49, 62 and 75), the bench stopped in the logic's training at tt and ff. The level shifts at range 0 mapped to quarter codes 74 to 133 (tt) and 72 to 128 (ff), outside the logic's signed byte, because range 0's gain of 0.70 (tt) and 0.55 ps/mV (ff) puts a 140 mV shift more than 31 codes away. Four more fingers lower range 0's gain to about 0.60 and 0.47 ps/mV.

## Fold-back at ff range 0 in the model bench

The fold-back was not in the converter's lead curve. A scratch deck with the second cut at ff_n40C_1v89 and range 0 read a lead that rises steadily from −33.0 ps at −200 mV through 50.2 ps at zero to 103.1 ps at +200 mV. It came from the start of the model bench's run.

The model bench's conversion decks at ff_n40C_1v89 (KLU with device bypass) meet the same false operating point as the conversion bench did. Dynamic gmin stepping fails and true gmin stepping completes on a state with vbn at 7.6 mV, vref at 0.875 V and the chain's en at 0.93 V. We ran the operating point of the bench's own curve deck with the second cut and with this cut, and both gave that state. The transient then starts with the tails almost off. vbn charges through the 70 um bias resistor into its decoupling and about 0.35 pF of tail gates, so the first conversions run on a low tail current and read long leads. The model bench sweeps range 0 first, and its lead fell as the input rose while vbn recovered.

With the second cut's bias cell, this cut failed the same way in the bench's lvl_up deck at range 1 (ff_n40C_1v89, copy of the deck with vbn saved). vbn was 0.17, 0.55, 0.73, 0.79 and 0.84 V at 1, 4, 7, 10 and 19 ns, and the leads of the first seven shifted conversions (71 to 210 mV) were 54.2, 29.2, 27.1, 29.1, 32.5, 36.3 and 40.1 ps, so the bench stopped. The bias branch now runs at four times the current (a 16.5 um resistor into an 8/1 um diode), which leaves the tail current about as it was. In the same deck vbn is then at 0.53 V after 1 ns and 0.83 V after 4 ns, and the leads are 12.9, 17.9, 23.3, 28.2, 32.8 and 37.1 ps, rising with the input. The cost is about 0.2 pJ a conversion.

The false operating point itself belongs to the bench. The offset bench and the conversion bench avoid it with 200 gmin steps (and nodesets on the clocks for the offset bench), and the model bench's decks should take the same setting.

## Attempts not kept

The sizing runs below used a scratch deck of twelve converters built from the vtc bench's own converter (50 ohm source, rx_pad on vref, time-amplifier input loads) and clock, with the corner's model sections as `signoff sim` writes them, one transient per range, on 2026-12-21. It reads the lead at trim 16 from −200 to +200 mV, trims 0 and 31 at zero input, the gain over ±30 mV, the clock to stop at zero input and the energy of one converter. A second scratch deck with one converter timed every clock and plate edge. None of these are `signoff` runs.

### The second cut

The second cut (degenerated pair with a tail on each side, a 1.5 um high-po resistor between the sources, four built-in lead units) was run with `signoff sim` at the locked corners on 2026-12-21 and not kept.

| Bench, corner | Figure | Limit |
|---|---|---|
| conversion, tt_27C_1v80 | zero +0.16, code1 −43.6, code6 +56.1 mV, time 1.640 ns, margin 551 ps, zero spread 1.27 trim steps | ±8, ≥ −60, ≤ 60 mV, 2.1 ns, 50 ps, 1 |
| conversion, ss_125C_1v71 | time 2.127 ns, code6 +66.1 mV, code1 −52.5 mV, margin 160 ps | 2.1 ns, ≤ 60 mV |
| vtc, tt / ss_125C_1v71 / ff_n40C_1v89 | gain at the kept range 0.246 / 0.195 / 0.213 ps/mV, clock to stop 422 / 516 / 317 ps, 2.35 / 2.28 / 2.43 pJ | |
| offset, ss_125C_1v71 | mean trimmed offset +1.49 mV (10 samples) | ±1.45 mV |
| model, ff_n40C_1v89 | stopped: the lead at range 0 and trim 16 fell from 137.4 ps at −86 mV to 50.4 ps at −28 mV | |
| model in the lane bench, tt_27C_1v80 | eye height 41.4 mV, with 11.46 mV rms on the ramp noise term | ≥ 60 mV |

The upper codes came late at ss because the resistor took half of the gain and the ramps waited for slow plates.

### Ramp pair (scratch deck, tt_27C_1v80, range 1)

| Change from the second cut | Lead at zero (ps) | Gain (ps/mV) | Clock to stop (ps) |
|---|---|---|---|
| none (second cut) | 39.3 | 0.246 | 422 |
| resistor 0.5 um instead of 1.5 um | 44.5 | 0.281 | 437 |
| resistor 0.5 um, tails twice as wide | 18.3 | 0.107 | 388 |
| no resistor (sources joined), 8 um pair | 64.5 | 0.344 | 450 |
| no resistor, 4 um pair | 55.5 | 0.308 | 450 |
| no resistor, 2 um pair | 57.2 | 0.327 | 476 |
| no resistor, 2 um pair, two lead units | 33.3 | 0.394 | 464 |
| the same with 2 um precharge and a 2/0.42 um threshold inverter | 19.5 | 0.209 | 415 |
| the same with 0.6 times the tail | 37.4 | 0.417 | 462 |

At the lead that the calibration keeps, the gain is set by the built-in lead, and the ramp time by the gain over the pair's gm/ID. A wider pair with more tail current did not shorten the ramp at equal lead: at ss_125C_1v71, range 2, a 4 um pair with 1.4 times the tail gave 27.5 ps, 0.277 ps/mV and 460 ps, and an 8 um pair with twice the tail 24.3 ps, 0.247 ps/mV and 447 ps. We kept the 2 um pair, which loads the held nodes least.

### Clocks and energy

The timing deck at ss_125C_1v71 (range 1) put the second cut's ramp clock 372 ps after the clock pin, and the ramp clock of the kept sizes at about 275 ps. Wider gates than those kept bought little more time for much more energy.

| Clock sizes | Ramp clock after the pin, ss (ps) | Energy a conversion, tt (pJ) |
|---|---|---|
| second cut | 372 | 2.35 |
| plate drivers 40/16 um, late_b NAND 20 um stack, reference hold NAND 16 um pmos, clock input nmos 6 um | 313 | |
| the same with a 28 um late_b stack and a ramp-clock NAND of 4/6 um | 281 | 3.05 |
| the same with a 16/8 um clk_buf, 32/8 um plate drivers, the kept ramps, and the bias at twice the current | 271 | 2.95 |

With that last set the conversion bench at ss_125C_1v71 read a time of 1.917 ns, zero +2.7 mV, code1 −25.2 mV, code6 +23.6 mV and a margin of 388 ps (`signoff sim`, 2026-12-21), but the energy was about 0.6 pJ above the second cut's.

### Range fingers (vtc bench, `signoff sim`)

- 38 fingers with 8 and 20 more for range0 and range1 (before the ramp wire load): ff_n40C_1v89 kept range 0 (39.0 ps at range 0, 27.5 ps at range 1).
- 30, 10 and 26 fingers with the wire load: ss_125C_1v71 kept range 3 (37.7 ps at range 2, 32.2 ps at range 3).
- 34, 12 and 24 fingers: ss_125C_1v71 still kept range 3 (36.2 and 30.7 ps), because above about 55 fingers the tail runs short of headroom at ss and the lead flattens.
- 36, 13 and 26 fingers met every vtc row but the trim reach at the locked corners (ranges 1, 2 and 1 kept), but stopped the model bench in training (see "model bench").

### Bias at one times the current

Until the model bench was run, the bias cell was the second cut's (70 um resistor, 2/1 um diode). With it the vtc bench and the conversion bench at the locked corners gave the figures of this cut within a few percent (conversion bench at ss_125C_1v71: time 2.031 ns, zero +0.47 mV, code1 −26.4 mV, code6 +37.7 mV, margin 275 ps, energy 2.26 pJ in the vtc bench), but the model bench stopped at ff_n40C_1v89 (see "Fold-back at ff range 0 in the model bench").

## The cell as it stands

The cell is this cut with the track and hold of the note "VTC track memory" (16/8 um switches, 14 hold and 13 boost units, an earlier late_b) and a 19 um bias resistor. The figures under "Results" above are those of the third cut before both changes. Every figure below comes from one `signoff sim` run of the cell as it stands on 2026-12-21 (schematic), the crossed corners through `benches/crossed/crossed.toml`.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| vtc: lead at zero input and trim 16, ranges 0 to 3 (ps) | 64.8, 39.5, 29.0, 23.9 | 68.8, 43.8, 33.9, 29.0 | 54.0, 33.2, 23.4, 18.9 |
| vtc: range_kept (stand-in at 33 ps), gain there (ps/mV) | 2, 0.294 | 2, 0.353 | 1, 0.356 |
| vtc: trim_step_mv, trim_lo_mv, trim_hi_mv | 2.30, −36.9, +34.5 | 2.12, −36.8, +28.8 | 2.35, −35.4, +37.4 |
| vtc: shift_up_reach_mv, shift_dn_reach_mv | +137.8, −138.9 | +134.2, −129.2 | +135.5, −142.9 |
| vtc: history_mv, monotonic_every_range | +0.04, 1 | +1.76, 1 | +0.03, 1 |
| vtc: clk_to_stop_ps, clk_to_start_m200_ps | 365, 409 | 461, 521 | 297, 341 |
| vtc: energy_pj | 2.68 | 2.56 | 2.84 |
| conversion: trims at ranges 0 to 3; range kept | 0, 13, 27, 31; 1 | 1, 14, 25, 31; 1 | 0, 14, 29, 31; 1 |
| conversion: zero, code1, code6 (mV) | +1.41, −29.1, +33.4 | +0.16, −29.9, +39.6 | +2.34, −26.0, +26.8 |
| conversion: time_ns, margin_ps, zero_spread_steps | 1.580, 627, 0 | 1.966, 340, 0.29 | 1.253, 878, 0.12 |
| offset: mean trimmed offset of ten samples (mV) | +0.96 | +1.28 | **+3.11** |
| lane: errors in 128 bits, model_agreement | 0, −0.7 % | 0, +7.9 % | 0, −0.7 % |

The ss_125C_1v71 conversion run was made from a worktree whose only difference was the resistor's comment. At the crossed corners the conversion bench keeps range 1 at ff_125C_1v71 (trims 7, 18, 27, 31) and sf_27C_1v80 (5, 23, 31, 31), and range 2 at ss_n40C_1v71 (0, 7, 19, 31) and fs_27C_1v80 (0, 6, 17, 24). The other crossed figures are in the note "Crossed corners".

## Bias and the range over the corners

Calibration keeps, of the ranges whose trim is not at an end, the one whose trim lies nearest 16, and it aims the lead at zero input at the time chain's centre. That centre follows gate delay, about 31 ps at ff_n40C_1v89, 36 ps at tt_27C_1v80 and ff_125C_1v71, 41 ps at ss_125C_1v71 and 46 ps at ss_n40C_1v71 by the conversion bench's searches. We describe where a corner lands by p = range − (trim − 16)/13, the range at which trim 16 would meet the centre, since one range step moves the trim by about 12 to 13 codes. A corner keeps range 1 or 2 only while p stays within about 0.5 to 2.5, and the selection also depends on how far apart the trims of neighbouring ranges lie at that corner.

A scratch deck of twenty converters with an ideal probe current into the 8/1 um diode showed that the resistor's own current hardly moves over the nine corners (47 to 61 uA with the 16.5 um cell). What moves is the lead at a fixed current against the chain's centre. At 48 uA the lead at range 1 and trim 16 is 36.7 ps at tt_27C_1v80 against a centre of about 36 ps, 53.2 ps at ss_n40C_1v71 against 46 ps and 28.9 ps at ff_125C_1v71 against 36 ps. The probe was only a sizing aid and is in no cell.

With the third cut's track and hold the resistor-only cell gave p from about 0.2 (ff_125C_1v71, range 0 kept) to 1.6 (ss_n40C_1v71). The faster track of the note "VTC track memory" moved every corner (conversion bench, 16.5 um resistor, 2026-12-21): ss_n40C_1v71 kept range 1 at trim 10 and ff_125C_1v71 range 1 at trim 20, but sf_27C_1v80 kept range 0 at trim 8, with range 1 at trim 28. The resistor was then lengthened, which lowers the ramp current by a few percent at every corner:

| Bias resistor | sf_27C_1v80: trims at ranges 0 to 3, kept | fs_27C_1v80: trims, kept | ss_125C_1v71: trims, kept |
|---|---|---|---|
| 16.5 um | 8, 28, 31, 31; **0** | 0, 9, 19, 27; 2 | 3, 15, 27, 31; 1 (track-memory note) |
| 18 um | 6, 25, 31, 31; 1 | 0, 7, 18, 25; 2 | 2, 15, 26, 31; 1 |
| 19 um (kept) | 5, 23, 31, 31; 1 | 0, 6, 17, 24; 2 | 1, 14, 25, 31; 1 |

The 19 um cell keeps sf_27C_1v80 on range 1 with four codes to spare. Its current is about 8 % below the 16.5 um cell's, so vbn comes up a little slower from a low start (see "Fold-back at ff range 0 in the model bench"), and the lane bench's model runs at the locked corners are the check on that.

### Replica bias (not kept)

A cell that took nine times a self-biased inverter's current (4/1 um pmos and 1/1 um nmos, mirrored by a 9/1 um nmos) off a 15 um resistor's was run on the third cut's track and hold. The replica draws most where the gates are fast and hot and almost nothing at ss, −40 °C and 1.71 V, so the diode's current fell to 31 uA at ff_125C_1v71 and held 50 uA at ss_n40C_1v71, against 43 uA at tt. Conversion bench, `signoff sim`, 2026-12-21:

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|---|
| trims at ranges 0 to 3 | 0, 12, 24, 31 | 0, 4, 15, 23 | 2, 15, 31, 31 | 0, 10, 22, 31 | 1, 13, 24, 31 | 6, 22, 31, 31 | 0, 4, 14, 22 |
| range kept, p | 1, 1.31 | 2, 2.08 | 1, 1.08 | 1, 1.46 | 1, 1.23 | 1, 0.54 | 2, 2.15 |
| zero_spread_steps | 0.34 | **1.09** | 0.12 | 0.12 | 0.36 | 0.39 | 0.11 |
| time_ns, margin_ps | 1.573, 634 | 1.906, 399 | 1.242, 889 | 2.059, 266 | 1.497, 691 | 1.632, 594 | 1.634, 560 |

It kept range 1 or 2 at every corner run, but it moved ss_125C_1v71 to p = 2.08, where the vtc bench's stand-in kept range 3 (lead 42.4 ps at range 2 and 33.9 ps at range 3), it raised range 0's gain to 0.79 ps/mV at tt and 1.25 ps/mV at ss, it took 0.04 to 0.05 pJ a conversion more, and its vbn came up slower from 0 V (0.63 V after 4 ns at ff_125C_1v71 against 0.70 V final). With the faster track the resistor alone keeps every corner run on range 1 or 2 (section "The cell as it stands"), so the simpler cell was kept.

Other bias cells were sized with DC operating points at the nine corners and judged by the p that the probe sweep predicts from their diode current. None was run with `signoff`.

| Cell | Predicted p over the nine corners | Why not kept |
|---|---|---|
| resistor alone, 24 um | 0.55 (ff_125C_1v71) to 2.40 (ss_n40C_1v71) | no margin at either end, and ss_n40C_1v71 loses about a quarter of its ramp current |
| self-biased inverter alone as the bias | none | 4.9 uA at tt, 9.3 uA at ff_125C_1v71 and 0.4 uA at ss_n40C_1v71, the opposite of what the ramps need |
| threshold-referenced loop (Vgs/R, pmos mirror, lvt follower, 20 um resistor) | none | out of headroom at ss_n40C_1v71, 16 uA there against 24 uA at tt |
| poly resistor in series with a pmos in triode | spread 1.9 to 2.1 | worse than the resistor alone at ss_n40C_1v71 and ff_125C_1v71 |
| replica limited by its pmos, sinks of 16 to 40 um | spread 1.22 to 1.32 | large sinks for a small gain, and the skewed corners still set both ends |
| n+ diffusion resistor | none | its DC operating point did not converge |

## What is not met

Figures of the cell as it stands, from the runs above.

- Trim reach. With 16 codes below trim 16 and 15 above and a step of 2.12 to 2.35 mV at the locked corners, the trim reaches −35.4 to −36.9 mV and +28.8 to +37.4 mV, so vtc_trim_reach_low and vtc_trim_reach_high miss. A step of at least 2.81 mV would be needed below and 3.00 mV above, and the step spreads by about ±5 % over the corners with the supply, so no single divider meets both rows with a step of at most 3 mV. The wider switches of the track-memory fix made the step 8 to 13 % smaller than the third cut's.
- Offset after trim. The mean trimmed offset of ten samples is +0.96 (tt), +1.28 (ss) and +3.11 mV (ff), against ±1.45 mV, with every sample at ff between +1.97 and +4.54 mV. The track switches are four times wider than the third cut's, and their channel charge splits between the held node and the pad (50 ohm and 150 fF) in mission but vref in cal, so the sign boundary in mission sits above the one that cal trims to. The pad kick doubled (25.6 mV at ff). A hold that no longer depends on the source behind the switch, for example switches that open slowly with late_b waiting on them or dummy half-switches on the held nodes, has not been built.
- Conversion time at slow and cold. At ss_n40C_1v71 the conversion bench keeps range 2 and reads 2.237 ns with 87.8 ps to the bank clock, against 2.1 ns (2.099 ns for the third cut and 2.128 ns with the faster track and the 16.5 um resistor).
- Energy. A conversion takes 2.68 (tt), 2.56 (ss) and 2.84 pJ (ff), against 1.28, 1.12 and 1.57 pJ for the first cut and the architecture's 1.5 pJ. An estimate from the gate and junction capacitance of each switching node puts most of it on the clocks that the first cut did not have: late_b and the plate drivers' gates about 0.6 pJ, clk_b and clk_buf about 0.6 pJ, the switch clocks about 0.4 pJ (four times wider since the track-memory fix), the boost and trim plates about 0.5 pJ and the ramp clock about 0.3 pJ. The bias branch takes about 0.25 pJ a conversion period.
- The model's input axis. The model bench reads each conversion's input at the instant the input switch opens, when the doubled pad kick holds the pad below its settled level, so the model's cal-mode level reads −8.75 mV at tt (note "Model bench: the calibration path").
