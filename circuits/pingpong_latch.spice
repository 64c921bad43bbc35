.subckt pingpong_latch d0 d1 d2 d3 d4 d5 d6 clk_a clk_b a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 vdd vss

* BANK A
Xa0 d0 clk_a a0 vdd vss pingpong_latch_flop
Xa1 d1 clk_a a1 vdd vss pingpong_latch_flop
Xa2 d2 clk_a a2 vdd vss pingpong_latch_flop
Xa3 d3 clk_a a3 vdd vss pingpong_latch_flop
Xa4 d4 clk_a a4 vdd vss pingpong_latch_flop
Xa5 d5 clk_a a5 vdd vss pingpong_latch_flop
Xa6 d6 clk_a a6 vdd vss pingpong_latch_flop

* BANK B
Xb0 d0 clk_b b0 vdd vss pingpong_latch_flop
Xb1 d1 clk_b b1 vdd vss pingpong_latch_flop
Xb2 d2 clk_b b2 vdd vss pingpong_latch_flop
Xb3 d3 clk_b b3 vdd vss pingpong_latch_flop
Xb4 d4 clk_b b4 vdd vss pingpong_latch_flop
Xb5 d5 clk_b b5 vdd vss pingpong_latch_flop
Xb6 d6 clk_b b6 vdd vss pingpong_latch_flop

* WIRE LOADS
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

.subckt pingpong_latch_flop d ck q vdd vss
Xck1n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck1p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xck2n cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck2p cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master, open while ck is low
Xtmn x ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtmp x cki d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ximn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ximp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfmnd fm_n y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfmnc x cki fm_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfmpd fm_p y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfmpc x ckb fm_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while ck is high
Xtsn z cki y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsp z ckb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisn w z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisp w z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfsnd fs_n w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsnc z ckb fs_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfspd fs_p w vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfspc z cki fs_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqn q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqp q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
