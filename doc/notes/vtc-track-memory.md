# VTC track memory

A conversion of the VTC's third cut kept part of the input of the conversion before it. At the end of a conversion the held input sits at the last input plus the boost, pulled about by the ramps. The plates fall first and the switches close after them, and the held node then has what is left of the one-UI track to settle to the new input. In the third cut that was not enough. The switches closed five gates after the clock's falling edge (clk_b, clk_buf, late_b, the hold NANDs and the track inverters), 357 ps after it at ss_125C_1v71, and the 4 um switches with the held node settled with a time constant of about 270 ps there. About a fifth of the last input was still on the held node when the switches opened.

## Measurement

The vtc bench now runs two more converters on a clock driver of their own, a quarter of the main one. Their inputs hold −200 and +200 mV through the first conversion and step to zero input at 1.5 ns, so that the measured second conversion follows a conversion at the other input. Both are at trim 16 and follow the bench's range. The bench prints `history_r0_mv` to `history_r3_mv` and, at the range kept, `history_mv`: the difference of the two leads (after +200 mV less after −200 mV) divided by the gain at that range. A positive figure means the held input remembers the input before. A missing edge or a gain that does not rise prints no figure, so the row fails. The row `vtc_history` holds it within ±2.5 mV, one trim step.

## Fix

The held node now settles in about 85 ps at ss and the track starts about 50 ps sooner.

| Device | Third cut | Now | Reason |
|---|---|---|---|
| input, cal, reference and dummy switches | 4/0.15 um nmos, 4/0.35 um pmos (lvt) | 16/0.15 um nmos, 8/0.35 um pmos | settling; the pmos carries the held node down after a high input, where the nmos has little overdrive |
| hold capacitors | 21 units | 14 units | the switches' junctions and overlaps add roughly seven units |
| boost capacitors | 11 units | 13 units | the wider switches put more channel charge on the held nodes when they open; the extra units lift the common mode back, so the gain and the lead at zero input stay near where range calibration expects them |
| late_b pull-up on clk_buf | 8 um | 16 um | late_b carries both plate drivers' gates and rose 134 ps after clk_buf at ss |
| late_b nmos stack | hold_ref at the output | clk_buf at the output | clk_buf is the later input at the start of a conversion |
| clk_buf pmos | 12 um | 16 um | makes up most of the time that the larger late_b pull-up costs at the start of a conversion |
| track inverters | 2/1.5 um | 8/2 um | the nmos switches close soon after the plates fall, and open before the plates rise |

The order of the third cut is kept. When late_b rises, the plate drivers and the pmos switches' NANDs switch together and the nmos switches close one gate later, so most of a plate step returns to its own held node and not to the pad or to vref. At the start of a conversion the plates rise one gate after late_b falls, and late_b falls once hold_ref and clk_buf are both high, as before.

## Results

### vtc bench

`signoff sim signoff/hebtime_rx.toml vtc --corner C`, 2026-12-21, on the schematic (transistors with junction areas and estimated wire loads). The third cut's figures are those of its note, from the same bench without the history slots. Its memory comes from this bench at tt and ss (runs of the third cut stopped after the range pass, which prints history_mv) and from the eight-converter scratch deck described under "Attempts not kept" at ff.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | third cut, tt / ss / ff |
|---|---|---|---|---|
| history_mv | +0.10 | +1.66 | +0.04 | +8.17 / +76.31 / +0.48 |
| history at ranges 0 to 3 (mV) | 0.18, 0.10, 0.10, 0.00 | 1.91, 1.76, 1.66, 1.64 | 0.05, 0.04, 0.04, 0.03 | |
| range_kept | 1 | 2 | 1 | 1 / 2 / 1 |
| lead at zero input and trim 16, ranges 0 to 3 (ps) | 57.4, 36.2, 27.2, 22.9 | 62.3, 41.2, 32.6, 28.2 | 47.8, 29.9, 21.9, 17.9 | |
| gain (ps/mV) | 0.374 | 0.339 | 0.317 | 0.365 / 0.348 / 0.282 |
| trim_step_mv | 2.33 | 2.11 | 2.33 | 2.56 / 2.43 / 2.55 |
| trim_lo_mv, trim_hi_mv | −37.0, +35.3 | −36.7, +28.8 | −35.3, +36.8 | see its note |
| shift_up_reach_mv, shift_dn_reach_mv | +136.7, −140.1 | +133.6, −129.2 | +135.1, −142.6 | |
| monotonic, monotonic_every_range | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| cal_err_mv | −1.34 | −1.27 | −0.44 | −0.86 / −0.28 / −1.96 |
| clk_to_stop_ps | 382.8 | 458.7 | 290.2 | 380 / 463 / 282 |
| clk_to_start_m200_ps | 433.6 | 515.7 | 330.9 | 431 / 525 / 317 |
| kick on the pad, on vref (mV) | 18.7, 1.14 | 14.0, 0.93 | 25.6, 1.47 | 9.4, 0.27 / 7.3, 0.23 / 12.2, 0.36 |
| energy_pj | 2.71 | 2.59 | 2.88 | 2.53 / 2.41 / 2.68 |

Every vtc row is met at the three locked corners except the two trim reach rows, which the third cut missed as well. The trim step is 8 to 13 % smaller, which costs about 3 mV of reach below and 4 to 7 mV above.

### conversion bench

`signoff sim signoff/hebtime_rx.toml conversion --corner C`, 2026-12-21, schematic. The third cut's figures are those of its note.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | third cut, tt / ss / ff |
|---|---|---|---|---|
| range kept, trim | 1, 16 | 1, 15 | 1, 16 | 1, 18 / 1, 15 / 1, 22 |
| trim found at ranges 0 to 3 | 2, 16, 31, 31 | 3, 15, 27, 31 | 2, 16, 31, 31 | |
| zero_mv | +0.78 | +1.72 | −2.03 | +1.09 / +2.66 / +0.16 |
| code1_mv | −32.6 | −30.3 | −31.1 | −33.0 / −29.1 / −37.3 |
| code6_mv | +35.4 | +43.6 | +27.1 | +37.7 / +50.2 / +30.7 |
| time_ns | 1.571 | 2.005 | 1.285 | 1.556 / 1.917 / 1.258 |
| margin_ps | 636 | 301 | 846 | 651 / 388 / 873 |
| zero_spread_steps | 0 | 0 | 0.15 | 0.125 / 0.125 / 0.55 |
| vref error at a sampling edge, vref ripple (mV) | 1.48, 1.85 | 1.18, 2.16 | 0.61, 2.30 | |

Every conversion row is met at the three locked corners. The time is that of the slowest conversion just past a final bracket and moves with where a bisection ends, so the 88 ps against the third cut at ss is not the VTC's alone (its clock to stop at ss is 4 ps sooner). The vref error at a sampling edge stays under the architecture's 2 mV.

### crossed corners

At the crossed corners (`signoff sim benches/crossed/crossed.toml vtc`, same day) the bench read a history of +2.37 mV at ss_n40C_1v71, which keeps range 3 as the third cut did, and +0.08 mV at ff_125C_1v71, which now keeps range 1 (the third cut kept range 0 there). Every other vtc row but the trim reach is met at both. The other four crossed corners were not run.

| Figure | ss_n40C_1v71 | ff_125C_1v71 |
|---|---|---|
| history_mv | +2.37 | +0.08 |
| lead at zero input and trim 16, ranges 0 to 3 (ps) | 90.0, 55.7, 40.3, 32.8 | 43.8, 31.1, 25.3, 22.1 |
| range_kept, gain (ps/mV) | 3, 0.302 | 1, 0.417 |
| trim_step_mv, trim_lo_mv, trim_hi_mv | 2.13, −39.0, +27.0 | 2.19, −32.1, +35.7 |
| shift_up_reach_mv, shift_dn_reach_mv | +140.6, −128.2 | +124.7, −129.2 |
| clk_to_stop_ps, clk_to_start_m200_ps | 440, 492 | 390, 466 |
| kick on the pad, on vref (mV) | 14.7, 0.87 | 21.5, 1.32 |
| energy_pj | 2.44 | 2.54 |

Slow and cold is the corner with the least margin on the memory, 0.13 mV inside the row.

## What it costs

The shorter memory is paid for in kick, time and energy:

- The pad kick is about twice the third cut's, and the vref kick about four times. Both come mostly from the switches opening at the end of the track, with four times the channel charge. In the eight-converter scratch deck below, the pad of the converter at zero input came back within 1 mV of its level 190, 240 and 145 ps after the clock's rising edge at tt, ss and ff, and the next sub-lane's first switch closes 213, 267 and 161 ps after that edge (its own clock's falling edge). The vref kick is the same at every conversion of a given pattern, so calibration takes it with the offset. With four sub-lanes on one rx_pad the conversion bench reads 1.48, 1.18 and 0.61 mV of vref error at a sampling edge at tt, ss and ff, where the note "Reference kickback" read 0.13, 0.44 and 0.31 mV on an earlier cut.
- The clock to stop is 8 ps later at ff_n40C_1v89, 3 ps later at tt and 4 ps sooner at ss. The clock to the start edge at −200 mV is 14 ps later at ff, 3 ps later at tt and 9 ps sooner at ss.
- A conversion takes 0.18 to 0.20 pJ more. The switch gates and the track inverters are four times as large and switch at every conversion; we did not split the energy by node.

## Attempts not kept

All sizing runs used a scratch deck built from the vtc bench's converter (50 ohm source with 150 fF, rx_pad on vref, time-amplifier input loads) and the corner's model sections as `signoff sim` writes them, on 2026-12-21. The first version had three converters (−200 mV, zero and +200 mV before a conversion at zero input, range 1 at tt and ff, range 2 at ss, trim 16) and timed every clock edge of the middle one. The second added trim 0 and 31, ±30 mV and lvl_up at zero input, eight converters on the bench's clock driver, which reproduces the bench's timing (third cut at ss: 462.6 ps to stop, 2.46 mV trim step). None of these are `signoff` runs. The history below is the difference of the two leads, in ps, divided by the deck's gain where it had one.

Three-converter deck, ss_125C_1v71:

| Change from the third cut | Memory (ps) | Lead at zero (ps) | Clock to stop (ps) | Pad kick (mV) |
|---|---|---|---|---|
| none | 26.95 | 33.1 | 449 | 7.6 |
| switches 12/8 um | 9.82 | 38.4 | 467 | 13.4 |
| late_b pull-up 24 um | 18.88 | 33.2 | 467 | 7.7 |
| late_b pull-up 24 um, clk_buf nmos 12 um, 12 um nmos switches, 4/4 um track inverters | 3.19 | 38.5 | 495 | 14.5 |
| the same with 20 um nmos switches, 6/6 um track inverters, a 16 um clk_buf pmos and 12 um plate-driver nmos | 1.24 | 44.2 | 514 | 21.2 |
| the fourth row with a 1 um track-inverter nmos and 12 boost units | 2.31 | 35.0 | 487 | 9.5 |
| the same with 16/8 um switches, 13 boost units and a 2 um pull-up in the input and cal hold NANDs | 0.67 | 33.5 | 487 | 8.8 |

The fourth row was run with `signoff sim` at the locked corners: the lead at ss grew to 38.5 ps at range 2, the bench kept range 3 (vtc_range_kept missed) and read 6.8 mV of history. Wider switches put more channel charge on the held nodes when they open, which lowers their common mode and raises the gain, and the built-in lead then reads as more ps.

A weak pull-up in the input hold NANDs or a weak pull-down in the track inverters halved the pad kick, because the switches open on a slow edge. Both were not kept: the lead at range 1 and ff_n40C_1v89 fell to 11.0 ps (weak hold NANDs) and 12.9 ps (0.6 um track-inverter nmos), against 26.6 ps, because late_b waits on hold_ref and not on the track inverters, so the plates start to rise while an nmos switch still conducts. With a 1 um pull-down, a 16 um late_b pull-up and a 16/6 um clk_buf the eight-converter deck read 22.4 ps at ff, and 30.0 ps with a 2 um pull-down.

Sixteen/eight um switches and 14 boost units over the third cut's 21 hold units (`signoff sim`, locked corners) held the memory at 0.11, 1.66 and 0.03 mV, but the trim step fell to 1.97, 1.79 and 2.03 mV and the level shifts at ss to +119.8 and −114.6 mV (vtc_shift_up and vtc_shift_down missed), because the held nodes carried about a fifth more capacitance. Hold units against boost units in the eight-converter deck at ss (24 um late_b pull-up, 12 um clk_buf nmos and 8/1 um track inverters):

| Hold, boost units | Memory (mV) | Lead (ps) | Gain (ps/mV) | Trim step (mV) | lvl_up (mV) | Clock to stop (ps) |
|---|---|---|---|---|---|---|
| third cut (21, 11, 4 um switches) | 74.98 | 33.0 | 0.348 | 2.46 | −116.8 | 463 |
| 21, 14 | 1.61 | 32.2 | 0.393 | 1.81 | −94.4 | 498 |
| 21, 11 | 1.30 | 42.5 | 0.525 | 2.23 | −101.1 | 523 |
| 16, 11 | 0.87 | 40.8 | 0.449 | 2.45 | −110.8 | 510 |
| 15, 12 | 0.87 | 36.4 | 0.390 | 2.32 | −110.1 | 499 |
| 14, 13 | 0.85 | 32.6 | 0.341 | 2.18 | −109.5 | 490 |

The lvl_up column is the lead step of lvl_up at zero input over the gain, not the bench's reach. With 14 and 13 units, moving clk_buf to the output of late_b's stack saved 4 ps, and a 16 um late_b pull-up with a 16/6 um clk_buf brought the clock to stop at ss from 486 to 459 ps for 0.4 mV more memory. A 12 um pull-up gave 455 ps and 1.90 mV at ss, and 380 and 289 ps at tt and ff.

We also considered equalising the held input to the held reference at the start of each track. That leaves a start point common to both sides, so the memory cancels in the difference, but each track then returns half of the last input's difference to vref. Four converters on the rx_pad's 1 kohm would then shift vref by some 20 mV over a long run of one sign at ±200 mV, so it was not built.
