* SUB-LANE
* Sub-lane k takes phase_k = p_k and phase_k1 = p_(k+1 mod 4). Wire loads are estimates for
* a sub-lane about 60 um wide, placed so that start and stop see equal wiring.
.subckt sublane vin vref phase_k phase_k1 sel_in cal trim0 trim1 trim2 trim3 trim4 range0 range1 lvl_up lvl_dn
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 sel_out vdd vss

* CONVERSION
xvtc vin vref en cal trim0 trim1 trim2 trim3 trim4 range0 range1 lvl_up lvl_dn start stop vdd vss vtc
xta start stop en start_amp stop_amp vdd vss time_amp
xtdc start_amp stop_amp rst q0 q1 q2 q3 q4 q5 q6 vdd vss tdc

* BANKS AND TIMING
xbank q0 q1 q2 q3 q4 q5 q6 clk_a clk_b a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 vdd vss pingpong_latch
xtiming phase_k phase_k1 sel_in en rst clk_a clk_b sel_out vdd vss timing_gen

* WIRE LOADS
* estimated wire load on each net below
cwire_start start vss 2f
cwire_stop stop vss 2f
cwire_start_amp start_amp vss 3f
cwire_stop_amp stop_amp vss 3f
cwire_en en vss 6f
cwire_rst rst vss 8f
cwire_clk_a clk_a vss 6f
cwire_clk_b clk_b vss 6f
cwire_q0 q0 vss 2f
cwire_q1 q1 vss 2f
cwire_q2 q2 vss 2f
cwire_q3 q3 vss 2f
cwire_q4 q4 vss 2f
cwire_q5 q5 vss 2f
cwire_q6 q6 vss 2f
cwire_sel_out sel_out vss 4f
.ends sublane
