Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could show.
The plan was fixed, and no requirement was eased.
A second review of the plan added four cases (S1 to S4).
A review of the first transistor lane, made by reading its netlists and running scratch decks beside the project, added ten cases (C1 to C10).
A review of the trained lane, made by reading its circuits, training logic and benches and by running scratch decks at the locked corners and at slow and cold, added seven cases (D1 to D7).
The table keeps each finding with the test or run that covers it now, or the pending entry while the part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Data levels of about ±120 mV lie beyond the TDC's ±45 mV ends, so sign-sign levels settle at codes 0 and 7 in every history, every threshold stays at mid-scale and the eye shrinks to about 50 mV.
     - blocks model_eye_height
     - lvl_up and lvl_dn move the VTC reference by about ±120 mV during threshold training, and a threshold is the mean of the two tracked levels.
     - The logic bench's post_cursor case (±120 mV levels, 30 mV post-cursor) trains the thresholds of histories that differ only in the newest decision 13 to 16 quarter codes apart, each within one code of ideal (RTL). The model bench prints the trained thresholds, and its eye uses them.
   * - R2
     - Sixteen chained mux selections plus flip-flop overhead need 10.5 to 15.7 ns at the slow corner, more than one 10 ns word clock.
     - blocks flow_setup_slack_slow
     - The DFE loop is closed once per word. A feed-forward pipeline decides the word for each of the sixteen last-four histories, and only a 16:1 select stays in the loop.
     - ``dfe`` in rtl/ has this structure and its Icarus testbench compares it with a bit-serial reference. The timing rows are pending (``hebtime_rx:spec:flow_*``).
   * - R3
     - One capture edge has a 1 UI window for all eight banks, and the clock tree moves it by about 1 UI between corners.
     - blocks the lane on silicon
     - A banks are captured on the rising edge of clk200 and B banks on its falling edge, each with a 5 UI window.
     - ``capture`` in rtl/ and its testbench; the lane run captures through it. The SDC windows and the lane case with routed latency are pending (``flow``).
   * - R4
     - The published N+1 gain puts the zero code off centre, and the gain spread moves it by up to 23 mV, leaving the trim little room for mismatch.
     - costs margin
     - The drawn gain is centred at 4.5 and the TDC thresholds follow the drawn gain once. Trim step at most 3 mV and range at least ±45 mV.
     - ``ta`` and ``tdc`` benches (gain, thresholds), ``vtc`` bench (trim step and range at every range), ``conversion`` bench (zero after calibration). The ``offset`` bench runs the logic's range and trim search over ten mismatch samples a corner in CI (worst trimmed offset +3.84, +3.64 and +6.52 mV at tt, ss and ff, clean-clone sign-off run of bd35127).
   * - R5
     - Five delay bits over 1.5 UI give a step above 0.1 UI at the slow corner and cut a wide error-free run at both ends.
     - costs margin
     - Six bits, range at least 1.8 UI at the fast corner, step at most 0.1 UI at the slow corner.
     - ``clk_delay`` bench prints range and largest step. The logic bench's eye_at_top case (delay map from −0.3 to 1.59 UI, the next bit's eye open at code 63) picks the whole eye within 0.1 UI of its centre (RTL).
   * - R6
     - A delay-code change can shorten a clock half period below a flip-flop's minimum pulse, and the dividers then scramble the bank order.
     - blocks the lane on silicon after training
     - The code is retimed inside clk_delay, one step changes one unit cell, and the logic moves the code one step per word.
     - clk_delay latches the code while its input is low, and a code step switches one unit load on a fixed inverter line, so no path is switched. The binary decoder can still glitch on a carry, and the replay of the sequencer's code steps on the clock chain is pending (``clk_delay_update``).
   * - R7
     - Ladders that all meet the 50 Ω targets gave 40 to 59 mV of crosstalk at the real terminations.
     - costs margin
     - L, C, Lm and Cm from one stated cross-section; crosstalk at the real terminations is printed and budgeted.
     - ``tests/test_channel.py`` prints far-end coupling at 50 Ω and the crosstalk at the real terminations. The model bench prints each neighbour's crosstalk peak (21 mV tt, 15 mV ss, 27 mV ff, under 1 mV at mid-UI, schematic).
   * - R8
     - Start-up, word alignment and pipeline latency bring the lane run to about 240 UI.
     - cosmetic
     - Budget 240 s a corner.
     - The lane bench prints ``ui_simulated`` and its CPU seconds. With the transistor run stopped once the last compared bit is in the banks, a lane is about 180 UI. The CPU budget is now 600 s a corner (see C6).
   * - S1
     - Bank select with no reset or link to clk200 can power up swapped in one sub-lane, and training can't repair it.
     - blocks the lane on silicon
     - Every sub-lane's bank select is clk200 retimed through a chain of phase-clocked flip-flops (timing_gen's sel_in and sel_out), so no free-running toggle exists.
     - ``clock_chain`` bench counts bank-order errors and reset-state errors at tt, ss and ff (none found in the runs of its own bench).
   * - S2
     - In a starved-inverter VTC the lvl_up and lvl_dn shifts are unequal, so their mean misplaces every threshold by about one code.
     - blocks model_eye_height on silicon
     - Recentre the thresholds on the trimmed zero, and train the RTL on lvl_up and lvl_dn curves measured on transistors at each corner.
     - The shift table (registers 0x20 and 0x21) holds each shift's code boundaries per range in unshifted quarter codes, measured on transistors by the model bench at each corner. The logic bench's unequal_shifts case (+100 and −150 mV) trains within one code (RTL).
   * - S3
     - A binary delay code sampled by an unrelated phase can read 63 or 0 at the 31 to 32 step, so the delay jumps by about 32 cells.
     - blocks the lane on silicon during training
     - Send the delay code as registered Gray code and synchronise it inside clk_delay before decoding.
     - Pending (``clk_delay_update``).
   * - S4
     - Retiming while the input is low does not cover cells further down a line that is longer than 1 UI, so some code step meets an edge.
     - blocks the lane on silicon during training
     - Retime each unit cell's select with the clock at that cell, and simulate every code step up and down at all corners, counting output edges.
     - clk_delay was built as one inverter line with switched unit loads, so a code step switches no path. Its effect on an edge in flight has not been simulated, and the sweep of every code step that counts output edges is pending (``clk_delay_update``).
   * - C1
     - At trim 16 the sign boundary sits near −25 mV at ss, −10 mV at tt and +60 to +90 mV at ff. At ss the codes crowd into about 40 mV and at ff codes 5 to 7 lie beyond +120 mV, because the lvt ramp device at mid-rail moves far more over the corners than the TDC's inverters.
     - blocks lane_errors at ff, offset_trimmed
     - range0 and range1 switch capacitance onto both ramps (more on the reference side), so a higher range gives a longer ramp, more ps/mV and more built-in lead. The logic keeps the range whose trim lands nearest mid-scale.
     - ``conversion`` bench rows conversion_zero, conversion_code1 and conversion_code6 after the bench's own range and trim search at every corner (zero −0.8, +2.7 and −0.2 mV at tt, ss and ff, schematic); ``vtc`` bench at every range. The lane is error-free at all three corners on settings trained on the model.
   * - C2
     - Four VTCs on rx_pad's 10.4 kΩ and 1 pF vref give 6.9 mV pp of ripple and lead errors of up to 17 mV equivalent, and the block benches used an ideal vref.
     - costs margin, hides offset
     - The vref filter is about 1 kΩ into 9.7 pF, so a kick moves vref by about 1 mV. The logic waits five time constants (5 words, register 0x0f) after every change of cal_en. Block benches take vref through rx_pad.
     - ``conversion`` bench prints vref_error_mv with four sub-lanes on one rx_pad (0.20 to 0.50 mV at a sampling edge, schematic, clean-clone sign-off run of bd35127); ``vtc``, ``offset`` and model benches take the same path.
   * - C3
     - The conversion ends at 2.01 ns at ss, after the 1.875 ns bank clock, so a stage near balance can be captured unresolved.
     - blocks capture at ss near balance
     - timing_gen delays the bank clocks by four inverters (about 150 ps at tt, 217 ps at ss) and raises rst after them. The capture windows move to about 6.5 to 11.5 UI (A) and 10.5 to 15.5 UI (B).
     - ``conversion`` bench row conversion_margin (710, 376 and 984 ps at tt, ss and ff, schematic); ``clock_chain`` prints bank_after_en_ps, the capture windows and hold.
   * - C4
     - The conversion bench measured the first conversion after the operating point (0.50 ps/mV, 38.4 ps lead at tt) instead of a steady one (0.40 ps/mV, 33.4 ps).
     - figures off by 20 %
     - Every conversion figure is taken after several conversions driven by timing_gen.
     - ``conversion`` bench (about 20 conversions a sub-lane in one transient) and ``offset`` bench.
   * - C5
     - The lane's figure code had no test, and three planted slips (sign of i(vtt), energy window from the start-up skip, bit_errors printed as 0) passed every test.
     - a row could pass wrongly
     - The figures come from one function over the vectors.
     - ``tests/test_lane_measure.py`` with a synthetic raw file in ``tests/cases/`` that has known supply currents and errors planted at a known lag.
   * - C6
     - The lane cost 1,300 to 1,660 CPU-s and 3.3 GB a corner for 272 UI, and a 10 ps largest step was not shown converged.
     - CI at its limit
     - The transistor run stops once the last compared bit is in the banks and the logic decides the rest alone on the recorded banks. The settings load ends by 3.1 ns, and the bank flip-flops have 12 transistors instead of 22.
     - The lane prints cpu_s and peak_memory_mb (993 to 1,098 CPU-s and about 2.9 GB a corner at a 10 ps step, clean-clone sign-off run of bd35127 with six jobs at once). It now runs with 1 mV and 1 nA node and current tolerances, and larger steps were tried and not kept (note on the lane's CPU time). ``make lane-step`` reruns a 40 UI segment at half the largest step: the codes agree, the sampling instants differ by 3.3 ps (``lane_step``). The 600 CPU-s budget is not met yet (``lane_cpu``).
   * - C7
     - TDC DNL was measured with 2 ps steps (a ±0.07 LSB floor) and ideal 7 fF loads.
     - DNL figure unresolved
     - A 16 ps sweep and a bisection of every threshold to 0.5 ps, with pingpong_latch as the load and the narrowest reset of a sub-lane.
     - ``tdc`` bench (DNL within ±0.042 LSB at every corner, schematic).
   * - C8
     - clk_delay's duty cycle at ss reaches 64 % at code 63 (63.1 % on the settled last pulse of the present clk_delay bench), a +0.28 UI phase error at the divider, and clock_chain drove the dividers from an ideal source.
     - blocks sub-lanes 1 and 3 at ss for upper codes
     - Not built yet (half-rate pair of lines or duty correction). The model bench measures buffer, delay line and dividers together at every corner, and clock_chain now takes its clock through rx_pad, clk_rx_buffer and clk_delay at code 32.
     - Rows clk_delay_duty and clock_chain_phase_spacing, which fail at ss (63.1 % at code 63, 0.042 UI at code 32). The 0.042 UI holds for the bench's symmetric clock source. Through tx_driver and the clock line the spacing fails at ff_n40C_1v89, where the bench meets it (scratch deck). Pending (``clk_delay_ss``, ``hebtime_rx:spec:clk_delay_duty``, ``hebtime_rx:spec:clock_chain_phase_spacing``).
   * - C9
     - The delay bench measured 4 of 63 steps. From code 33 to 62 at ss the steps average 0.142 UI against the 0.1 UI budget.
     - step budget unmet at ss
     - Not built yet. The model bench gives training the delay-code-to-phase map measured at each corner after each line's latency. The clk_delay bench pairs edges by counting them after a flushed run, which took the 0.142 UI reading at ss back to 0.073 UI.
     - Rows clk_delay_step, clk_delay_mean_step and clk_delay_lost_edges at every corner (means 0.065 and 0.073 UI at ss, schematic, 2026-12-21). Every step is not simulated yet (``clk_delay_steps``).
   * - C10
     - A binary carry such as 31 to 32 moves an edge by several steps and may make a runt.
     - costs margin in training, runt risk
     - Not built yet (Gray or one-hot code synchronised in clk_delay). The logic already moves the code one step a word.
     - Pending (``clk_delay_update``).
   * - D1
     - At ss_n40C_1v71 the VTC gives 2.29 ps/mV, a trim reach of −14.8 to +12.9 mV, level shifts of −38 and +60 mV and no start edge below −150 mV, and the conversion takes 2.213 ns with 11 ps to the bank clock. Over the operating range the gain spans 0.21 to 2.29 ps/mV, because the ramp current is the overdrive of an lvt device at mid-rail and the range only adds capacitance.
     - blocks the lane at slow and cold
     - The VTC's third cut boosts both held nodes by a MIM plate once the switches are open and discharges the ramps through an nmos pair on one common tail from a bias cell (``vtc_bias``), stepped by range0 and range1, so the gain comes from the tail current and the pair's gm/ID rather than from an lvt overdrive at mid-rail. Trim and level shifts are ratios of MIM units. The bank clocks are delayed through two replicas of the time amplifier's slow stage. The held nodes settle within the track (note "VTC track memory"), and the bias resistor's length places the chain's centre between ranges 1 and 2 over the nine corners. The second cut (a degenerated pair with a tail on each side) broke conversion_code6 and conversion_time at ss, and a bias that took a gate replica's current off the resistor's moved ss_125C_1v71 towards range 3; neither was kept (note "VTC third cut").
     - ``vtc`` bench rows ``vtc_*`` at the locked corners, including the lead at every range from −200 to +200 mV (gain at the kept range 0.294, 0.353 and 0.356 ps/mV at tt, ss and ff, schematic, 2026-12-21). ``conversion`` rows at tt, ss and ff, with conversion_range_kept for the range that calibration keeps against the chain's own centre (range 1 at all three; ss_125C_1v71: time 1.966 ns, code 6 at +39.6 mV, margin 340 ps). At the crossed corners calibration keeps range 1 or 2 everywhere, and ss_n40C_1v71 takes 2.237 ns with 87.8 ps to the bank clock (note "Crossed corners", pending ``crossed_corners``). The trim reach misses at every corner (``vtc_trim_reach_low``, ``vtc_trim_reach_high``).
   * - D2
     - The trimmed offset sits to the positive side at every corner (mean +2 to +4 mV), because the hold kick returns into vref in cal and into the pad in mission.
     - costs margin on offset_trimmed
     - The VTC's second and third cuts move the boost plates only after both switches of a side have opened, and close the switches only after the plates have fallen, so a plate step returns to its own held node. The mean is still on the positive side at tt and ss.
     - ``offset`` bench row offset_trimmed_centre, the mean over ten mismatch samples (+0.96, +1.28 and +3.11 mV at tt, ss and ff with the track-memory fix, schematic, 2026-12-21; the third cut met it at all three in the landing run of 81b0280). The fix for the track memory made the switches four times wider, and their kick now sets the boundary in mission above the one that cal trims to at ff. Sign-off judges the row at tt only, where its samples run, so the ff figure is listed apart (``offset_centre_corners``).
   * - D3
     - At ff four identical sub-lanes at −2 mV read different codes from one conversion to the next, and time_amp's start1 is still at 1.65 V when the next window opens.
     - costs margin, hides offset
     - The first falling stage of each time-amplifier line is its own cell (``time_amp_first``) with a 2.5 um reset pull-up released two gates after en, and nothing in series with its pull-downs, so its fast mode is unchanged. The conversion bench runs at a 10 ps largest step: at 20 ps its integration error put up to 25 ps between identical sub-lanes at ff. The VTC's held nodes now settle within the track: 16/8 um switches, 14 hold and 13 boost units, and a late_b that rises sooner after the clock falls (note "VTC track memory").
     - ``conversion`` bench row conversion_zero_spread and the figure ``ta_reset_mv`` (time amplifier nodes against their reset levels when each window opens: 39.2 mV at ss_125C_1v71 and 24.4 mV at ff_n40C_1v89, schematic, 2026-12-21). The ``vtc`` bench row vtc_history, the shift of the sign boundary at zero input between a conversion after +200 mV and one after −200 mV (+0.04, +1.76 and +0.03 mV at tt, ss and ff, +2.37 mV at ss_n40C_1v71 on the 16.5 um resistor, against +8.2 and +76.3 mV for the third cut at tt and ss, schematic, 2026-12-21), with tests in ``tests/test_vtc_figures.py``. The model bench reads each trim point after a conversion at its own input. Notes "Time amplifier: reset of the first stages" and "Conversion bench in steady state".
   * - D4
     - The model bench drove its fixed-code delay lines for about four periods while the line's latency at ss is up to 4.1 periods, so codes 33 to 63 were thrown away at ss and training saw half the delay range.
     - costs margin
     - Each fixed line is driven ten periods and then flushed with the clock stopped. Lost edges are counted once the line is full, stage delays come from the last three periods, and every code that passes the clock goes to training.
     - The model bench prints every code's delay and duty, each line's latency in periods and its lost edges (ss_125C_1v71: no edge lost once full, latency 1.94 to 4.12 periods, schematic, 2026-12-21). ``tests/test_model_bench.py`` runs a synthetic line of four periods' latency, a lost edge, a runt, a short run and missing inputs.
   * - D5
     - clk_word and clk_capture pass through clk_delay, so a delay code that stops the clock freezes the sequencer, its time-outs and the code with no status.
     - blocks training on silicon wherever a code stops the clock
     - ``clock_watchdog`` runs on clk_reference, the receive buffer's clock divided by eight in ``reference_divider`` ahead of clk_delay. It walks the code back to the last good value, sets status bit 8 and ends the sweep there. The sweep's highest code is register 0x25 (reset 63).
     - The logic bench's clock_stop case (clk_word stops above code 40, the code returns to 40 and training reaches mission with bit 8 set, RTL). ``tb_reset`` and ``tb_sweep`` cover the watchdog in Icarus. The lane at tt runs with the divider in the receiver (0 errors in 128 bits, schematic).
   * - D6
     - Benches that no row used (pads, vtc, clk_buffer, clk_delay, clock_chain, pingpong) did not run in CI, so their figures were held nowhere.
     - a row could be lost unseen
     - Project rows at every locked corner. Each of these benches presets its measures, counts the failed ones and prints no figure while one is missing. clock_chain takes its clock through rx_pad, clk_rx_buffer and clk_delay at code 32. The vtc bench prints the lead at every range from −200 to +200 mV, with a missing edge read as a failure.
     - The rows ``pads_*``, ``clk_buffer_*``, ``clk_delay_*``, ``clock_chain_*``, ``pingpong_capture`` and ``vtc_*``, and ``tests/test_clock_figures.py`` and ``tests/test_vtc_figures.py``. Rows that fail are pending with their figures (``clock_chain_phase_spacing``, ``clk_delay_duty``, ``vtc_trim_reach_low``, ``vtc_trim_reach_high``).
   * - D7
     - The model's noise was the hold capacitors' kT/C alone, which leaves out the ramp, the time amplifier and the arbiter.
     - model eye optimistic
     - The hold term is the track-mode ``.noise`` across the hold capacitors. The ramps and the time-amplifier stages start each edge from a reset, so their terms are the current noise into the node, taken by ``.noise`` with the node held at its crossing through a sense source, integrated over the edge's own duration with the window sin(pi f T)/(pi f) and divided by the current there. A stationary ``.noise`` at these high-impedance nodes gave 11.9 mV rms for the ramps of the second cut. The arbiter keeps its voltage noise over the slew. Each term is referred to the VTC input through the measured gains, added in power and used in the eye.
     - The model bench prints every term and its parts (figures in the README's results table, schematic). ``tests/test_model_bench.py`` checks white noise over a known duration against sqrt(S T/2)/I, the square-root law in T, and garbled spectra, currents and durations. Note "Ramp noise of an integrating node".
