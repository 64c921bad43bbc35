* LINE STAGES
* Only rising edges carry time. The first stage of each line is gated by rstb, so the line
* stays low in reset even while its input is still high.
.subckt tdc_gate in rstb out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 mid rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 mid in x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 x rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn3 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends tdc_gate

.subckt tdc_delay in rst rstb out vdd vss
* Skewed for the rising edge. Reset pulls mid up and out down in every stage at once, so the
* whole line clears within a few gate delays. The short fight with a still-high input ends
* as the gated first stage clears.
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1 mid rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2 out rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tdc_delay

* STOP GATE
* A gated stage with a wide output, because f drives all seven arbiters. Its input matches the
* start input (2.52 um of gate), so the time amplifier sees equal loads.
.subckt tdc_stop_gate in rstb out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 mid rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 mid in x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn2 x rstb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMn3 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends tdc_stop_gate

* HEAD START
* One input inverter feeds both lines' head outputs. Plain inverters, because a gated stage is
* slower than the head start needs; the gated first stage behind each head holds its line low
* in reset.
.subckt tdc_head in even odd vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMpe even mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMne even mid vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMpo odd mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMno odd mid vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends tdc_head

* ARBITER
* NAND mutex. The filter lets ga rise only once b exceeds a by a threshold voltage, so a
* metastable pair reads as 0 and q never glitches.
.subckt tdc_arbiter start stop q vdd vss
XMpa1 a start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpa2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMna1 a b xa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna2 xa start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpb1 b stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpb2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMnb1 b a xb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnb2 xb stop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* filters, the stop side a dummy for equal loading
XMfa1 ga a b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfa2 ga a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfb1 gb b a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfb2 gb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp gd gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn gd gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
XMop1 qb ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon1 qb ga vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMop2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMon2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends tdc_arbiter

.subckt tdc start stop rst q0 q1 q2 q3 q4 q5 q6 vdd vss

* RESET BUFFER
XMrp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin rsti rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLDS
* Stop reaches every arbiter through one gate, and arbiter k compares it with the start edge
* delayed to T_k = G (35 + 0.42 (15 k - 45)) ps. G = 4.4 is the time amplifier's gain at tt
* (4.24 to 4.80 over 10 to 60 ps), so T_k = 70.8 ps + 27.7 ps k. Even thresholds are taps of
* one line and odd thresholds of another that starts one LSB later, each tap two LSB on from
* the last. The last decision then follows the stop edge by one arbiter time; the Vernier
* lines used before made stop cross seven stages first, which ended the conversion 2.01 ns
* after sampling at ss against the bank clock at 1.875 ns.
* MOS loads set the thresholds at tt: head loads for T_0 and T_1, tap loads for the LSB.
Xh start sh_even sh_odd vdd vss tdc_head
XMch_even vss sh_even vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.1165 as=1.1165 pd=8.28 ps=8.28  $ T_0
XMch_odd vss sh_odd vss vss sky130_fd_pr__nfet_01v8 w=9.07 l=0.15 ad=2.6303 as=2.6303 pd=18.72 ps=18.72  $ T_1

* EVEN LINE
Xs0 sh_even rstb s0 vdd vss tdc_gate
XMcs0 vss s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs2 s0 rsti rstb s2 vdd vss tdc_delay
XMcs2 vss s2 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54  $ LSB
Xs4 s2 rsti rstb s4 vdd vss tdc_delay
XMcs4 vss s4 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
Xs6 s4 rsti rstb s6 vdd vss tdc_delay
XMcs6 vss s6 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
Xs8 s6 rsti rstb s_even_end vdd vss tdc_delay  $ load for tap 6

* ODD LINE
Xs1 sh_odd rstb s1 vdd vss tdc_gate
XMcs1 vss s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs3 s1 rsti rstb s3 vdd vss tdc_delay
XMcs3 vss s3 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
Xs5 s3 rsti rstb s5 vdd vss tdc_delay
XMcs5 vss s5 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
Xs7 s5 rsti rstb s_odd_end vdd vss tdc_delay  $ load for tap 5

* STOP
Xf stop rstb f vdd vss tdc_stop_gate

* WIRES
* estimated wire load, f runs past all seven arbiters
Cwire_f f vss 4f
Cwire_s0 s0 vss 1f
Cwire_s1 s1 vss 1f
Cwire_s2 s2 vss 1f
Cwire_s3 s3 vss 1f
Cwire_s4 s4 vss 1f
Cwire_s5 s5 vss 1f
Cwire_s6 s6 vss 1f

* ARBITERS
Xa0 s0 f q0 vdd vss tdc_arbiter
Xa1 s1 f q1 vdd vss tdc_arbiter
Xa2 s2 f q2 vdd vss tdc_arbiter
Xa3 s3 f q3 vdd vss tdc_arbiter
Xa4 s4 f q4 vdd vss tdc_arbiter
Xa5 s5 f q5 vdd vss tdc_arbiter
Xa6 s6 f q6 vdd vss tdc_arbiter
.ends tdc
