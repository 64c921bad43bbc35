.subckt reference_divider in out vdd vss

* INPUT
* Minimum inverter, about 1 fF on the receive buffer's output, so that the delay line's input edge
* hardly moves.
Xinn ck1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinp ck1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DIVIDE BY EIGHT
Xd1 ck1 ck2 vdd vss reference_divider_stage
Xd2 ck2 ck3 vdd vss reference_divider_stage
Xd3 ck3 q vdd vss reference_divider_stage

* OUTPUT
Xoutn out q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ watchdog clock tree, about 15 fF
Xoutp out q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* WIRE LOADS
cwire_ck1 ck1 vss 1f ; estimated wire load
cwire_ck2 ck2 vss 1f ; estimated wire load
cwire_ck3 ck3 vss 1f ; estimated wire load
cwire_out out vss 5f ; estimated wire load

.ends reference_divider

.subckt reference_divider_stage ck q vdd vss
* True single-phase flip-flop with its inverted output fed back, so qb toggles on every rising ck.
* qb is dynamic while ck is low, for at most 2.5 ns in the last stage.
Xp1 p1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp2 a ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn1 a qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn4 qb ck n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn5 n4 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_a a vss 0.5f ; estimated wire load
cwire_b b vss 0.5f ; estimated wire load
cwire_qb qb vss 1f ; estimated wire load
.ends reference_divider_stage
