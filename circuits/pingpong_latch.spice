.subckt pingpong_latch d0 d1 d2 d3 d4 d5 d6 clk_a clk_b a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 vdd vss

* BANK CLOCKS
* One inverter pair a bank drives the clocks of all seven flip-flops. Each stage is sized for a fan-out
* of about two, as the inverters of a single flip-flop were, because the master must close within the
* 60 ps that the TDC holds its outputs after the bank clock. clk_a and clk_b see 7.6 um of gate, as before.
Xcka_n ckb_a clk_a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xcka_p ckb_a clk_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xcia_n cki_a ckb_a vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xcia_p cki_a ckb_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xckb_n ckb_b clk_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xckb_p ckb_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xcib_n cki_b ckb_b vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xcib_p cki_b ckb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* BANK A
Xa0 d0 ckb_a cki_a a0 vdd vss pingpong_latch_flop
Xa1 d1 ckb_a cki_a a1 vdd vss pingpong_latch_flop
Xa2 d2 ckb_a cki_a a2 vdd vss pingpong_latch_flop
Xa3 d3 ckb_a cki_a a3 vdd vss pingpong_latch_flop
Xa4 d4 ckb_a cki_a a4 vdd vss pingpong_latch_flop
Xa5 d5 ckb_a cki_a a5 vdd vss pingpong_latch_flop
Xa6 d6 ckb_a cki_a a6 vdd vss pingpong_latch_flop

* BANK B
Xb0 d0 ckb_b cki_b b0 vdd vss pingpong_latch_flop
Xb1 d1 ckb_b cki_b b1 vdd vss pingpong_latch_flop
Xb2 d2 ckb_b cki_b b2 vdd vss pingpong_latch_flop
Xb3 d3 ckb_b cki_b b3 vdd vss pingpong_latch_flop
Xb4 d4 ckb_b cki_b b4 vdd vss pingpong_latch_flop
Xb5 d5 ckb_b cki_b b5 vdd vss pingpong_latch_flop
Xb6 d6 ckb_b cki_b b6 vdd vss pingpong_latch_flop

* WIRE LOADS
Cwire_ckb_a ckb_a vss 6f  $ estimated wire load along the bank
Cwire_cki_a cki_a vss 6f  $ estimated wire load along the bank
Cwire_ckb_b ckb_b vss 6f  $ estimated wire load along the bank
Cwire_cki_b cki_b vss 6f  $ estimated wire load along the bank
Cwire_a0 a0 vss 5f  $ estimated wire load
Cwire_a1 a1 vss 5f  $ estimated wire load
Cwire_a2 a2 vss 5f  $ estimated wire load
Cwire_a3 a3 vss 5f  $ estimated wire load
Cwire_a4 a4 vss 5f  $ estimated wire load
Cwire_a5 a5 vss 5f  $ estimated wire load
Cwire_a6 a6 vss 5f  $ estimated wire load
Cwire_b0 b0 vss 5f  $ estimated wire load
Cwire_b1 b1 vss 5f  $ estimated wire load
Cwire_b2 b2 vss 5f  $ estimated wire load
Cwire_b3 b3 vss 5f  $ estimated wire load
Cwire_b4 b4 vss 5f  $ estimated wire load
Cwire_b5 b5 vss 5f  $ estimated wire load
Cwire_b6 b6 vss 5f  $ estimated wire load
.ends

* FLIP-FLOP
* The master holds its node only while the bank clock is high (1 UI), so it has no feedback. The slave
* holds for the other 7 UI and keeps its clocked feedback, whose inverter is also the output.
.subckt pingpong_latch_flop d ckb cki q vdd vss
* master, open while the bank clock is low
Xtmn x ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtmp x cki d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ximn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ximp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave, open while the bank clock is high
Xtsn z cki y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsp z ckb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqn q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqp q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfsnd fs_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsnc z ckb fs_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfspd fs_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfspc z cki fs_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
