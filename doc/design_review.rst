Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could show.
The plan was fixed, and no requirement was eased.
A second review of the plan added four cases (S1 to S4).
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
     - The VTC ports and their shift are built (``vtc`` bench prints the shift in mV). Training and its logic-bench case are pending (``training``).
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
     - ``ta`` and ``tdc`` benches (gain, thresholds); ``vtc`` bench (trim step and range). The offset bench is pending (``hebtime_rx:spec:offset_trimmed``).
   * - R5
     - Five delay bits over 1.5 UI give a step above 0.1 UI at the slow corner and cut a wide error-free run at both ends.
     - costs margin
     - Six bits, range at least 1.8 UI at the fast corner, step at most 0.1 UI at the slow corner.
     - ``clk_delay`` bench prints range and largest step. The logic-bench case with the eye astride the top of the range is pending (``training``).
   * - R6
     - A delay-code change can shorten a clock half period below a flip-flop's minimum pulse, and the dividers then scramble the bank order.
     - blocks the lane on silicon after training
     - The code is retimed inside clk_delay, one step changes one unit cell, and the logic moves the code one step per word.
     - clk_delay latches the code while its input is low, and a code step switches one unit load on a fixed inverter line, so no path is switched. The binary decoder can still glitch on a carry, and the replay of the sequencer's code steps on the clock chain is pending (``clk_delay_update``).
   * - R7
     - Ladders that all meet the 50 Ω targets gave 40 to 59 mV of crosstalk at the real terminations.
     - costs margin
     - L, C, Lm and Cm from one stated cross-section; crosstalk at the real terminations is printed and budgeted.
     - ``tests/test_channel.py`` prints far-end coupling at 50 Ω and the crosstalk in mV at the real terminations.
   * - R8
     - Start-up, word alignment and pipeline latency bring the lane run to about 240 UI.
     - cosmetic
     - Budget 240 s a corner.
     - The lane bench prints ``ui_simulated``.
   * - S1
     - Bank select with no reset or link to clk200 can power up swapped in one sub-lane, and training can't repair it.
     - blocks the lane on silicon
     - Every sub-lane's bank select is clk200 retimed through a chain of phase-clocked flip-flops (timing_gen's sel_in and sel_out), so no free-running toggle exists.
     - ``clock_chain`` bench counts bank-order errors and reset-state errors at tt, ss and ff (none found in the runs of its own bench).
   * - S2
     - In a starved-inverter VTC the lvl_up and lvl_dn shifts are unequal, so their mean misplaces every threshold by about one code.
     - blocks model_eye_height on silicon
     - Recentre the thresholds on the trimmed zero, and train the RTL on lvl_up and lvl_dn curves measured on transistors at each corner.
     - Pending (``training``). The ``vtc`` bench prints both shifts, which shows the asymmetry.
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
