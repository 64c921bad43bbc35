# VTC second cut

This cut was built and run on 2026-12-21 and not kept. `circuits/vtc.spice` is still the first cut with its 2-bit switched ramp capacitance (note "VTC ramp range"). The second cut kept the cell's ports and the names of the nodes that the benches probe (held_in, held_ref, ramp_in, ramp_ref, track_in, start, stop). Its ramp current came from a bias cell, and every step applied to the held nodes (boost, built-in lead, trim and level shifts) was a ratio of MIM units. It fixed the start edge at slow and cold and centred the trimmed offset, but it broke rows that the first cut meets at the locked corners (see "Why it was not kept"). Its vtc bench figures come from a rewritten vtc bench (six converters in sequential passes at a 5 ps largest step, trim and shift reach read from the lead curve) that went with the cut and was not kept either.

## Design

The converter works in four steps in every conversion.

1. Track. Both held nodes follow their sources through the low-threshold switches. The tails are switched off and the ramps are precharged, so no current flows.
2. Hold. The pmos switches open two gates after the clock pin (clk_b, then a NAND of clk_b, the cal select and late_b), and the nmos switches one gate later. late_b falls only once hold_ref has risen.
3. Plates. late_b drives both boost plates up. Each held node rises by about a quarter of vdd, and the trim, built-in lead and level-shift capacitors are switched onto a boost plate or held at vss, so they step together with it.
4. Ramps. The ramp clock is taken from the reference boost plate through a NAND with the clock, so the ramps start only once the plates have nearly settled. The precharge opens and a switch above each tail closes at the same edge. Each ramp is discharged by one side of a source-degenerated nmos pair with a tail on each side, and a kit poly resistor between the two sources sets how much of the tail current the held difference moves.

At the end of the conversion the clock's falling edge raises late_b through clk_buf, the plates fall and the ramps precharge at once. The switches close only after late_b has risen, so a plate step returns almost entirely to its own held node and not to the pad or to vref.

| Block | Devices | Reason |
|---|---|---|
| bias (`vtc_bias`) | 70 um high-po resistor from vdd into a 2/1 um diode nfet, 40 MIM units of decoupling | current follows vdd less one Vgs over a kit resistor; the branch has no zero-current state, so it needs no start-up circuit |
| tails | 32, 39, 49 or 56 fingers of 0.5/1 um at ranges 0 to 3 on each side | range steps the current by about 1.2 a step, which moves the lead by about 1.5 |
| pair | 8/0.3 um nmos, 1.5 um high-po resistor between the sources | gain set by the resistor and the tail current rather than by gm/ID at mid-rail |
| boost | 14 units on each held node | about 0.4 V of headroom for the pair and its tails |
| built-in lead | 4 units on the input side's boost plate | lead of about 33 ps at range 1, tt |
| trim | 31 binary units into a node coupled to held_ref by 4 units, with 18 fixed units on that node | unit step of about 3 mV, independent of the transistors |
| level shift | 4 units on the reference side (lvl_up), 5 on the input side (lvl_dn) | about ±130 mV |

## Reasons

- The first cut's ramp current was the overdrive of an lvt device whose gate sat at mid-rail. Here the boost lifts the held nodes to about 1.3 V, the tails set the current, and the degeneration resistor sets the gain, so the slow and cold corner keeps its start edge at -200 mV (every corner of the runs below).
- The trim, the built-in lead and the level shifts are charge steps on the held nodes, so in mV they follow the capacitor ratio and the supply, not the transistors. The trim reaches through a coupling capacitor because a 3 mV step on a 130 fF node would need a unit far below the kit's smallest MIM.
- Every capacitor on a held node is a whole number of one 1 x 1 um MIM unit. The kit widens every MIM edge by its own corner offset, so capacitors of different shape would change their ratios over the MIM corners.
- The plates move only after both switches of a side are open, and the ramps start only after the plates have settled. A ramp that starts while a plate is still moving sees a held difference that depends on how heavily each plate is loaded, and the trim's own load on the reference plate then works against its charge step (see "Attempts not kept").

## Attempts not kept

All of these were run on a scratch deck with the locked and crossed corners' model sections, 14 converters on one clock, on 2026-12-21.

- Ramp release one gate after late_b, in parallel with the plates. The clock to stop was 350 ps at tt, but the trim moved the lead the wrong way (trim 0 about +8 mV, trim 31 about -32 mV by the bench's gain), because the reference plate carries up to 31 more units than the input plate and so lags it during the ramp.
- The same with the precharge gate on the reference boost plate (it opens above vdd less a pmos threshold) and separate drivers for the trim units. The trim then reached only -10 to +19 mV at tt, because the coupled trim node was still rising when the ramps ended.
- Trim and level-shift plates driven by their own NOR gates from late_b. The level shift down reached only -76 mV at tt (vtc bench), for the same reason.
- Tails running while tracking. The ramps sagged to 1.45 V under the precharge and each conversion drew the tail current through the whole track time.
- A foot switch below the tails. Closing it pulled the shared bias node down through the tails' gate capacitance, and the ramps ran at a third of their current.
- The clk_b device at the bottom of each switch-clock NAND stack and late_b at the top, so that clk_b rising at the end of a conversion cannot share the output's charge into the stack. At ff_n40C_1v89 the pmos switch gate then dips to 1.73 V instead of 1.44 V before late_b rises, and the kick on the held input at tt falls from 10.8 to 8.5 mV, but the clock to stop grows by 17 ps at tt (439 ps) and the conversion bench at ff_n40C_1v89 still read a zero of +19.2 mV and no code 6 (trims 24, 24, 16 and 17 at ranges 0 to 3). It was not kept.
- Range fingers of 1 um in steps of 2 and 4 units. The lead moved by 2.5 times from range 0 to range 1 at tt (58.8 and 23.9 ps), so the calibration could not centre the trim.

## Results

Every figure below comes from one `signoff sim` run on 2026-12-21, on the schematic of commit 156d0ed (transistors with junction areas and estimated wire loads, no layout). The vtc bench ran with its pass-2 runs ending at 5.5 ns; the reset at ss_125C_1v71 took longer than that and was not captured, so the bench now runs pass 2 to 6 ns. sf_27C_1v80, fs_27C_1v80 and ss_125C_1v71_rclow were not run.

### vtc bench

| Figure (range kept) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_n40C_1v89_rchigh | ff_125C_1v71 |
|---|---|---|---|---|---|---|
| lead at zero input and trim 16, ranges 0 to 3 (ps) | 60.9, 39.3, 26.9, 22.6 | 67.8, 45.9, 33.8, 29.2 | 50.4, 32.7, 21.2, 17.0 | 101.6, 66.4, 43.8, 35.9 | 63.3, 38.6, 22.6, 17.0 | 45.1, 32.1, 21.9, 17.9 |
| range_kept | 1 | 2 | 1 | 3 | 1 | 1 |
| gain (ps/mV) | 0.246 | 0.195 | 0.213 | 0.181 | 0.212 | 0.233 |
| trim_step_mv | 2.78 | 2.86 | 2.69 | 3.15 | 2.66 | 2.59 |
| trim_lo_mv, trim_hi_mv | −43.4, +42.7 | −46.4, +42.3 | −41.3, +42.2 | −51.1, +46.5 | −46.3, +36.3 | −38.3, +41.9 |
| shift_up_reach_mv, shift_dn_reach_mv | +159.8, −130.2 | +164.7, −125.5 | +154.9, −134.2 | +174.6, −121.4 | +168.6, −131.6 | +146.7, −122.9 |
| lead at −200, +200 mV (ps) | −29.6, +79.1 | −26.9, +64.3 | −22.9, +66.2 | −28.2, +62.3 | −19.1, +73.0 | −34.3, +69.6 |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| clk_to_stop_ps | 422 | 516 | 317 | 493 | 331 | 414 |
| clk_to_start_m200_ps | 434 | 531 | 325 | 509 | 334 | 436 |
| cal_err_mv | −1.12 | −0.31 | −2.04 | −0.12 | −1.41 | −1.96 |
| kick on the held input, on vref (mV) | 10.8, 0.30 | 8.5, 0.25 | 14.8, 0.53 | 7.1, 0.27 | 13.3, 0.30 | 12.4, 0.50 |
| energy_pj | 2.35 | 2.28 | 2.43 | 2.13 | 2.64 | 2.18 |

Every corner run has a start and a stop edge from −200 to +200 mV inside the conversion window, and the lead rises with the input over that span. The trim step in mV holds within 2.59 to 3.15 mV over six corners, where the first cut's spanned 0.89 to 4.41 mV, and the level shifts reach ±120 mV at every corner run. The bench took 192 CPU-s and 0.62 GB at tt on a shared machine (one timed run, on the cell with its switch-clock stacks reordered as listed under the attempts), against the 150 CPU-s aimed at.

### conversion bench

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 |
|---|---|---|---|---|
| range kept, trim | 1, 8 | 1, 10 | 2, 17 | 0, 13 |
| trim found at ranges 0 to 3 | 0, 8, 30, 31 | 0, 10, 31, 31 | 24, 24, 17, 19 | 13, 31, 31, 31 |
| zero_mv | +3.3 | +0.2 | +18.6 | +1.7 |
| code1_mv | −38.5 | −44.3 | −62.7 | −37.7 |
| code6_mv | +50.2 | +56.4 | not bracketed | not bracketed |
| time_ns | 1.626 | 2.012 | 1.119 | 2.170 |
| margin_ps | 502 | 203 | 950 | 44 |

The ff_n40C_1v89 column comes from a false operating point (see "Operating point of the conversion bench at ff_n40C_1v89").

### offset bench

| Figure (10 mismatch samples) | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| trimmed_mv, least to greatest | −1.47 to +3.20 | +0.22 to +3.41 |
| mean trimmed_mv (offset_trimmed_centre, ±1.45 mV) | +0.86 | +1.49 |
| untrimmed_mv, least to greatest | −27.4 to +22.6 | −17.1 to +22.3 |
| range kept | 1 (8 samples), 2 (2) | 1 (6 samples), 2 (3), 3 (1) |

ff_n40C_1v89 was not run on the offset bench.

### model bench

At tt_27C_1v80 the model bench measured the new cell and trained on it: model_eye_width 0.875 UI, model_eye_height 232.4 mV, noise 0.234 mV rms, jitter 1.45 ps rms. Its block runs read a zero of −16.3 mV, an LSB of 21.6 mV and a trim step of 2.43 mV at range 1, and level shifts of +179 and −134 mV. Nothing in the model bench's files had to change. The lane was not run.

## Operating point of the conversion bench at ff_n40C_1v89

The conversion bench's miss at ff_n40C_1v89 does not come from the converter's conversions. Its deck's DC operating point fails at this corner. Dynamic gmin stepping fails, ngspice falls back to true gmin stepping, and that reports completion on a state that is not a solution of the circuit. The inverters sit near mid-rail, the VTC's trim inverters and the bench's phase drivers among them (a driver's input is at 0 V and p0 at 0.93 V), vdd supplies 2.8 A, vbn is at 7.6 mV and vref at 0.873 V. The first cut's deck converged at the same corner, after dynamic gmin stepping. tt_27C_1v80, ss_125C_1v71 and ss_n40C_1v71 converge without gmin stepping, and the vtc bench at ff_n40C_1v89 converges after dynamic gmin stepping, so their figures stand.

The transient then starts from that state. vbn charges through the bias resistor into its decoupling and the tails' gates and reaches 0.54 V at 5 ns and 0.80 V at 15 ns, against 0.84 V at the true operating point. vref settles through the pad's 9.7 pF and is still 13 mV low at 16 ns. The range search (conversions 1 to 5, about 5 to 15 ns) and the trim search run while both move. Every sub-lane's first conversion read code 0, which pushed each range's trim to 24 or above before the later conversions read 7, so the trims found were 24, 24, 17 and 19 instead of rising with the range. The 1.8 mV vref error at a sampling edge is the end of the same settling.

We checked this on copies of the bench's own deck and cells at ff_n40C_1v89 (schematic of commit cdfee65, 2026-12-21), with the operating point alone unless a full run is named.

| Deck | Operating point |
|---|---|
| as written by the bench (KLU, device bypass) | false, as above |
| device bypass off | dynamic gmin stepping converges, vref 0.945 V, vbn 0.840 V |
| 200 gmin steps (the offset bench's setting) | gmin stepping fails, source stepping converges to the same point |
| first cut's vtc in place of the second cut | dynamic gmin stepping converges |
| second cut with the feet always on, the hold stacks without late_b, the trim network, the level shifts, the boost drivers or the ramps and bias removed (one at a time), a 60 um bias resistor, a 2.2 um bias diode, or nodesets on the cell's clock and bias nodes | false |
| nodesets on the bench's phases, sel and every en, without the gmin steps | false |

The false point does not follow any one part of the cell, and it goes away when the solver re-evaluates every device, so we did not change the cell for it. The offset bench met the same false point at this corner and sets 200 gmin steps and nodesets on its clocks for it (note "Offset bench"). The conversion bench needs the same kind of setting.

With the operating point right, the full conversion deck at ff_n40C_1v89 meets every row. Both runs below are plain ngspice runs of the bench's own deck and cells (schematic of commit cdfee65, 2026-12-21), each with one option changed, and not `signoff` runs. tt_27C_1v80 and ss_125C_1v71 were not rerun, because nothing in the cell changed.

| Figure | 200 gmin steps, bypass on | bypass off |
|---|---|---|
| range kept, trim | 1, 9 | 1, 11 |
| trim found at ranges 0 to 3 | 0, 9, 31, 31 | 0, 11, 31, 31 |
| trims of sub-lanes 0 to 3 at the end | 8, 11, 16, 9 | 6, 13, 10, 7 |
| zero_mv | +5.8 | +3.3 |
| code1_mv | −43.6 | −55.3 |
| code6_mv | +24.0 | +50.2 |
| code7_mv | +70.3 | +70.8 |
| time_ns | 1.266 | 1.213 |
| margin_ps | 805 | 858 |
| vref error at a sampling edge (mV) | 0.21 | 0.14 |

The trims found now rise with the range, as at tt. The two runs differ by 12 to 26 mV in code1_mv and code6_mv, which is more than the bisection's resolution. Device bypass moves these figures, so the bench's own setting should be the one that signs off.

## What is not met

- Trim reach. With 16 codes below trim 16 and 15 above, a step of at most 3 mV reaches +45 mV only at exactly 3 mV. The step spreads from 2.59 to 3.15 mV over the corners, about ±5 % of it from the supply (the charge step is a fraction of vdd) and the rest from the non-MIM capacitance on the held nodes (the pair's gates and the switches' junctions), so no single divider meets both rows at every corner. trim_hi_mv misses at every corner run and trim_lo_mv at four.
- Range at slow and cold. The lead at a given range moves by 1.68 times from tt to ss_n40C_1v71, because the bias current follows vdd less one Vgs and the gain goes about as the inverse square of the current. With the bench's fixed 33 ps centre, ss_n40C_1v71 keeps range 3. The conversion bench's own calibration, which uses the real chain's centre, keeps range 0 there instead, with ranges 1 to 3 at trim 31.
- Clock to stop. The plates must settle before the ramps start, which costs about 100 ps against a ramp that starts with the plates. The clock to stop is 422 ps at tt, 516 ps at ss_125C_1v71 and 493 ps at ss_n40C_1v71, against about 450 ps. The conversion still meets conversion_time at ss_125C_1v71 (2.012 ns) and misses it at ss_n40C_1v71 (2.170 ns, 44 ps to the bank clock), where the first cut took 2.213 ns.
- Energy. A conversion takes 2.1 to 2.6 pJ against 1.28 pJ for the first cut. The boost and trim plates switch about 0.2 pF of MIM each conversion, and the gates that drive them and the switches' clocks fast enough to let the plates settle add about as much again.
- Offset after trim at ss. The mean of the ten samples is +1.49 mV against ±1.45 mV, every sample on the positive side (note "Offset left by calibration").
- Conversion at ff_n40C_1v89. The conversion bench's figures at this corner come from a false operating point (see "Operating point of the conversion bench at ff_n40C_1v89"). The bench needs the operating point fixed before this corner can be signed off.

## Why it was not kept

The cut was merged with the day's other changes (time amplifier reset, replica bank clock, watchdog, model bench clock lines and noise) and run with `signoff sim` at the locked corners on 2026-12-21, schematic, with the conversion bench given 200 gmin steps for its operating point at ff.

| Bench, corner | Figure | Limit | First cut (same day) |
|---|---|---|---|
| conversion, tt_27C_1v80 | zero +0.16, code1 −43.6, code6 +56.1 mV, time 1.640 ns, margin 551 ps | ±8, ≥ −60, ≤ 60 mV, 2.1 ns, 50 ps | +0.78, −18.6, +25.2 mV, 1.471 ns, 727 ps |
| conversion, tt_27C_1v80 | zero spread 1.27 trim steps | 1 | 1.14 |
| conversion, ss_125C_1v71 | time 2.127 ns, code6 +66.1 mV | 2.1 ns, ≤ 60 mV | 1.886 ns, +23.2 mV |
| conversion, ss_125C_1v71 | zero −0.16 mV, code1 −52.5 mV, margin 160 ps, spread 1.27 steps | | −0.16, −17.0 mV, 410 ps, 0.40 |
| offset, ff_n40C_1v89 | trimmed −2.09 to +1.11 mV, mean −0.12 mV | ±8, ±1.45 mV | |
| model in the lane bench, tt_27C_1v80 | eye height 41.4 mV, noise 11.6 mV rms | ≥ 60 mV | 241.6 mV, 1.06 mV rms |
| model in the lane bench, ss_125C_1v71 | stopped: the cubic spline through range 0's lead overshot between conversions that rise, and with a shape-preserving cubic the lead plus the trim's offset was not monotonic in the input | | runs |
| model in the lane bench, ff_n40C_1v89 | stopped: at range 0 and trim 16 the lead falls from 137.4 ps at −86 mV to 50.4 ps at −28 mV and then rises | | runs |

- At ss the conversion ends later than with the first cut, and the upper TDC codes are reached only near +66 mV, which goes with the cut's lower gain (0.20 ps/mV at the kept range in the vtc bench) and its longer clock to stop (516 ps). We did not separate the two.
- At tt the model bench put 11.46 mV rms of the noise on the ramps and their threshold inverters (2.96 ps of lead through 0.258 ps/mV), against 0.67 mV for the first cut, with the hold at 0.23, the time amplifier at 1.98 and the arbiter at 0.40 mV. The ramp term is the ramp nodes' .noise at the threshold crossing over the ramp's slew there, so a slower ramp at the crossing raises it. We did not trace it further.
- At ff the lead at range 0 falls as the input rises from −86 to −28 mV, which the vtc bench did not see because it reports the range it keeps (range 1 at ff). The cause was not traced.
- The lane was not run to its end with this cut at any corner.

A third cut should keep the boosted held nodes and the MIM-ratio trim and level shifts, which held the trim step within 2.59 to 3.15 mV and the level shifts beyond ±120 mV at six corners, and should take the gain from the bias rather than from a resistor that lowers it: either a higher tail current with a shorter ramp, or the first cut's inverter ramps on a biased foot. It must be checked on the conversion bench at ss and on the model bench at all three corners before anything else.
