* DELAY STAGES
* Only rising edges carry time. Stage 0 of each line is gated by rstb, so the line stays low
* in reset even while its input is still high.
.subckt tdc_gate in rstb out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 mid rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 mid in x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 x rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn3 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends tdc_gate

.subckt tdc_delay in rst rstb out vdd vss
* Skewed for the rising edge, about two FO1 inverters (25 ps each at tt in inverter_delay.csv).
* Reset pulls mid up and out down in every stage at once, so the whole line clears within a few
* gate delays. The short fight with a still-high input ends as stage 0 clears.
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr1 mid rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2 out rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tdc_delay

* HEAD START
* Two plain inverters, because a gated stage is slower than the 44 ps that the head start
* needs on top of stage 0's LSB. Stage 0 behind it holds the line low in reset.
.subckt tdc_head in out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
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

* START LINE
* Thresholds T_k = G (35 + 0.42 (15 k - 45)) ps. G = 4.4 is the time amplifier's gain at tt
* from its own bench (4.24 to 4.80 over 10 to 60 ps, 4.41 on average), so T_k = 70.8 ps + 27.7 ps k.
* The MOS loads set them at tt: head load for T_0, stage load for the LSB.
Xh start sh vdd vss tdc_head
XMch vss sh vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ T_0
Xs0 sh rstb s0 vdd vss tdc_gate
XMcs0 vss s0 vss vss sky130_fd_pr__nfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64  $ LSB
Xs1 s0 rsti rstb s1 vdd vss tdc_delay
XMcs1 vss s1 vss vss sky130_fd_pr__nfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64
Xs2 s1 rsti rstb s2 vdd vss tdc_delay
XMcs2 vss s2 vss vss sky130_fd_pr__nfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64
Xs3 s2 rsti rstb s3 vdd vss tdc_delay
XMcs3 vss s3 vss vss sky130_fd_pr__nfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64
Xs4 s3 rsti rstb s4 vdd vss tdc_delay
XMcs4 vss s4 vss vss sky130_fd_pr__nfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64
Xs5 s4 rsti rstb s5 vdd vss tdc_delay
XMcs5 vss s5 vss vss sky130_fd_pr__nfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64
Xs6 s5 rsti rstb s6 vdd vss tdc_delay
XMcs6 vss s6 vss vss sky130_fd_pr__nfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64
Xs7 s6 rsti rstb s_end vdd vss tdc_delay  $ load for stage 6

* STOP LINE
Xf0 stop rstb f0 vdd vss tdc_gate
Xf1 f0 rsti rstb f1 vdd vss tdc_delay
Xf2 f1 rsti rstb f2 vdd vss tdc_delay
Xf3 f2 rsti rstb f3 vdd vss tdc_delay
Xf4 f3 rsti rstb f4 vdd vss tdc_delay
Xf5 f4 rsti rstb f5 vdd vss tdc_delay
Xf6 f5 rsti rstb f6 vdd vss tdc_delay
Xf7 f6 rsti rstb f_end vdd vss tdc_delay  $ load for stage 6

* ARBITERS
Xa0 s0 f0 q0 vdd vss tdc_arbiter
Xa1 s1 f1 q1 vdd vss tdc_arbiter
Xa2 s2 f2 q2 vdd vss tdc_arbiter
Xa3 s3 f3 q3 vdd vss tdc_arbiter
Xa4 s4 f4 q4 vdd vss tdc_arbiter
Xa5 s5 f5 q5 vdd vss tdc_arbiter
Xa6 s6 f6 q6 vdd vss tdc_arbiter
.ends tdc
