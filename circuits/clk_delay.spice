* STAGE INVERTER
* Wp/Wn = 2.86 keeps the trip point at mid-rail (nfet_01v8.csv, pfet_01v8.csv). With Wp = 2 Wn the slow loaded
* nodes took 14 ps off each high pulse at code 63.
.subckt clk_delay_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_delay_inv

* OUTPUT DRIVER
* Four times the stage inverter for the divider's 20 fF clock pin (inverter_delay.csv, fan-out 4).
.subckt clk_delay_driver a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends clk_delay_driver

* LOAD CELL
.subckt clk_delay_tap node nge ngt nlgt vdd vss
* enable: ge AND (gt OR lgt)
XMp1 x nge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 en ngt x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3 en nlgt x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1 en ngt y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y nlgt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 en nge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp4 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn4 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switched capacitor
* The switch sits on the top plate. A switched bottom plate starts at 0 V under a high node and clamps on
* its first falling edge, which cut the first output pulse to 270 ps.
XMn5 node en top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp5 node enb top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCu top vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1  ; minimum MIM is 1 um, this is about 3 fF
.ends clk_delay_tap

* CODE LATCH
* Transparent while the clock input is low, so the operating point already holds the code.
.subckt clk_delay_latch d clk clkb q vdd vss
XMp1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 s clk a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 s clkb b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1 b1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3 q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp4 a2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp5 s clkb a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn5 s clk b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn4 b2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_delay_latch

* THERMOMETER DECODER
* nt<k> is low when the 3-bit value b is k or more.
.subckt clk_delay_therm b0 b1 b2 nt1 nt2 nt3 nt4 nt5 nt6 nt7 vdd vss
* nt1 = NOR3(b0, b1, b2)
XMp1a x1a b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1b x1b b1 x1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1c nt1 b2 x1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1a nt1 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1b nt1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1c nt1 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nt2 = NOR2(b1, b2)
XMp2a x2a b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2b nt2 b2 x2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2a nt2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2b nt2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nt3 = NOT(b1 b0 + b2)
XMp3a x3a b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3b nt3 b1 x3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3c nt3 b0 x3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3a nt3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3b nt3 b1 x3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3c x3b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nt4 = NOT b2
XMp4 nt4 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn4 nt4 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nt5 = NOT((b1 + b0) b2)
XMp5a nt5 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp5b x5a b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp5c nt5 b0 x5a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn5a nt5 b2 x5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn5b x5b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn5c x5b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nt6 = NAND2(b2, b1)
XMp6a nt6 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp6b nt6 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn6a nt6 b2 x6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn6b x6 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nt7 = NAND3(b2, b1, b0)
XMp7a nt7 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp7b nt7 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp7c nt7 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn7a nt7 b2 x7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn7b x7a b1 x7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn7c x7b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_delay_therm

.subckt clk_delay in d0 d1 d2 d3 d4 d5 out vdd vss

* CODE RETIMING
* The latch passes the code only while the input is low. One code step switches one load cell, so an edge
* in flight moves by at most one step and no runt can form. Not yet covered: edges far down the line are in
* flight whenever the latch opens, and a binary carry (31 to 32) can glitch the decoder and switch many cells
* for a few tens of ps. Gray code synchronised here and a latch per cell clocked by its own node would close both.
XMclkp clkb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclkn clkb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatch0 d0 in clkb q0 vdd vss clk_delay_latch
Xlatch1 d1 in clkb q1 vdd vss clk_delay_latch
Xlatch2 d2 in clkb q2 vdd vss clk_delay_latch
Xlatch3 d3 in clkb q3 vdd vss clk_delay_latch
Xlatch4 d4 in clkb q4 vdd vss clk_delay_latch
Xlatch5 d5 in clkb q5 vdd vss clk_delay_latch

* DECODER
Xlow q0 q1 q2 nl1 nl2 nl3 nl4 nl5 nl6 nl7 vdd vss clk_delay_therm
Xhigh q3 q4 q5 nh1 nh2 nh3 nh4 nh5 nh6 nh7 vdd vss clk_delay_therm

* LINE
* Hazard: at ss with the MIM at its high corner, nodes with two cells no longer settle within a half
* period above about code 50, and the duty error grows along the line (52.9 % at code 55, 64 % at code 63).
Xs_in in n_in vdd vss clk_delay_inv
Xs0 n_in n0 vdd vss clk_delay_inv
Xs1 n0 n1 vdd vss clk_delay_inv
Xs2 n1 n2 vdd vss clk_delay_inv
Xs3 n2 n3 vdd vss clk_delay_inv
Xs4 n3 n4 vdd vss clk_delay_inv
Xs5 n4 n5 vdd vss clk_delay_inv
Xs6 n5 n6 vdd vss clk_delay_inv
Xs7 n6 n7 vdd vss clk_delay_inv
Xs8 n7 n8 vdd vss clk_delay_inv
Xs9 n8 n9 vdd vss clk_delay_inv
Xs10 n9 n10 vdd vss clk_delay_inv
Xs11 n10 n11 vdd vss clk_delay_inv
Xs12 n11 n12 vdd vss clk_delay_inv
Xs13 n12 n13 vdd vss clk_delay_inv
Xs14 n13 n14 vdd vss clk_delay_inv
Xs15 n14 n15 vdd vss clk_delay_inv
Xs16 n15 n16 vdd vss clk_delay_inv
Xs17 n16 n17 vdd vss clk_delay_inv
Xs18 n17 n18 vdd vss clk_delay_inv
Xs19 n18 n19 vdd vss clk_delay_inv
Xs20 n19 n20 vdd vss clk_delay_inv
Xs21 n20 n21 vdd vss clk_delay_inv
Xs22 n21 n22 vdd vss clk_delay_inv
Xs23 n22 n23 vdd vss clk_delay_inv
Xs24 n23 n24 vdd vss clk_delay_inv
Xs25 n24 n25 vdd vss clk_delay_inv
Xs26 n25 n26 vdd vss clk_delay_inv
Xs27 n26 n27 vdd vss clk_delay_inv
Xs28 n27 n28 vdd vss clk_delay_inv
Xs29 n28 n29 vdd vss clk_delay_inv
Xs30 n29 n30 vdd vss clk_delay_inv
Xs31 n30 n31 vdd vss clk_delay_inv
Xdrv n31 out vdd vss clk_delay_driver

* LOAD CELLS
* Cell k loads node k mod 32, so a code step adds one cell and the steps alternate between odd and even nodes,
* which keeps both edges delayed alike.
Xt0 n0 vss nh1 nl1 vdd vss clk_delay_tap
Xt1 n1 vss nh1 nl2 vdd vss clk_delay_tap
Xt2 n2 vss nh1 nl3 vdd vss clk_delay_tap
Xt3 n3 vss nh1 nl4 vdd vss clk_delay_tap
Xt4 n4 vss nh1 nl5 vdd vss clk_delay_tap
Xt5 n5 vss nh1 nl6 vdd vss clk_delay_tap
Xt6 n6 vss nh1 nl7 vdd vss clk_delay_tap
Xt7 n7 vss nh1 vdd vdd vss clk_delay_tap
Xt8 n8 nh1 nh2 nl1 vdd vss clk_delay_tap
Xt9 n9 nh1 nh2 nl2 vdd vss clk_delay_tap
Xt10 n10 nh1 nh2 nl3 vdd vss clk_delay_tap
Xt11 n11 nh1 nh2 nl4 vdd vss clk_delay_tap
Xt12 n12 nh1 nh2 nl5 vdd vss clk_delay_tap
Xt13 n13 nh1 nh2 nl6 vdd vss clk_delay_tap
Xt14 n14 nh1 nh2 nl7 vdd vss clk_delay_tap
Xt15 n15 nh1 nh2 vdd vdd vss clk_delay_tap
Xt16 n16 nh2 nh3 nl1 vdd vss clk_delay_tap
Xt17 n17 nh2 nh3 nl2 vdd vss clk_delay_tap
Xt18 n18 nh2 nh3 nl3 vdd vss clk_delay_tap
Xt19 n19 nh2 nh3 nl4 vdd vss clk_delay_tap
Xt20 n20 nh2 nh3 nl5 vdd vss clk_delay_tap
Xt21 n21 nh2 nh3 nl6 vdd vss clk_delay_tap
Xt22 n22 nh2 nh3 nl7 vdd vss clk_delay_tap
Xt23 n23 nh2 nh3 vdd vdd vss clk_delay_tap
Xt24 n24 nh3 nh4 nl1 vdd vss clk_delay_tap
Xt25 n25 nh3 nh4 nl2 vdd vss clk_delay_tap
Xt26 n26 nh3 nh4 nl3 vdd vss clk_delay_tap
Xt27 n27 nh3 nh4 nl4 vdd vss clk_delay_tap
Xt28 n28 nh3 nh4 nl5 vdd vss clk_delay_tap
Xt29 n29 nh3 nh4 nl6 vdd vss clk_delay_tap
Xt30 n30 nh3 nh4 nl7 vdd vss clk_delay_tap
Xt31 n31 nh3 nh4 vdd vdd vss clk_delay_tap
Xt32 n0 nh4 nh5 nl1 vdd vss clk_delay_tap
Xt33 n1 nh4 nh5 nl2 vdd vss clk_delay_tap
Xt34 n2 nh4 nh5 nl3 vdd vss clk_delay_tap
Xt35 n3 nh4 nh5 nl4 vdd vss clk_delay_tap
Xt36 n4 nh4 nh5 nl5 vdd vss clk_delay_tap
Xt37 n5 nh4 nh5 nl6 vdd vss clk_delay_tap
Xt38 n6 nh4 nh5 nl7 vdd vss clk_delay_tap
Xt39 n7 nh4 nh5 vdd vdd vss clk_delay_tap
Xt40 n8 nh5 nh6 nl1 vdd vss clk_delay_tap
Xt41 n9 nh5 nh6 nl2 vdd vss clk_delay_tap
Xt42 n10 nh5 nh6 nl3 vdd vss clk_delay_tap
Xt43 n11 nh5 nh6 nl4 vdd vss clk_delay_tap
Xt44 n12 nh5 nh6 nl5 vdd vss clk_delay_tap
Xt45 n13 nh5 nh6 nl6 vdd vss clk_delay_tap
Xt46 n14 nh5 nh6 nl7 vdd vss clk_delay_tap
Xt47 n15 nh5 nh6 vdd vdd vss clk_delay_tap
Xt48 n16 nh6 nh7 nl1 vdd vss clk_delay_tap
Xt49 n17 nh6 nh7 nl2 vdd vss clk_delay_tap
Xt50 n18 nh6 nh7 nl3 vdd vss clk_delay_tap
Xt51 n19 nh6 nh7 nl4 vdd vss clk_delay_tap
Xt52 n20 nh6 nh7 nl5 vdd vss clk_delay_tap
Xt53 n21 nh6 nh7 nl6 vdd vss clk_delay_tap
Xt54 n22 nh6 nh7 nl7 vdd vss clk_delay_tap
Xt55 n23 nh6 nh7 vdd vdd vss clk_delay_tap
Xt56 n24 nh7 vdd nl1 vdd vss clk_delay_tap
Xt57 n25 nh7 vdd nl2 vdd vss clk_delay_tap
Xt58 n26 nh7 vdd nl3 vdd vss clk_delay_tap
Xt59 n27 nh7 vdd nl4 vdd vss clk_delay_tap
Xt60 n28 nh7 vdd nl5 vdd vss clk_delay_tap
Xt61 n29 nh7 vdd nl6 vdd vss clk_delay_tap
Xt62 n30 nh7 vdd nl7 vdd vss clk_delay_tap

* WIRE LOADS
cwire_n0 n0 vss 1.5f ; estimated wire load
cwire_n1 n1 vss 1.5f ; estimated wire load
cwire_n2 n2 vss 1.5f ; estimated wire load
cwire_n3 n3 vss 1.5f ; estimated wire load
cwire_n4 n4 vss 1.5f ; estimated wire load
cwire_n5 n5 vss 1.5f ; estimated wire load
cwire_n6 n6 vss 1.5f ; estimated wire load
cwire_n7 n7 vss 1.5f ; estimated wire load
cwire_n8 n8 vss 1.5f ; estimated wire load
cwire_n9 n9 vss 1.5f ; estimated wire load
cwire_n10 n10 vss 1.5f ; estimated wire load
cwire_n11 n11 vss 1.5f ; estimated wire load
cwire_n12 n12 vss 1.5f ; estimated wire load
cwire_n13 n13 vss 1.5f ; estimated wire load
cwire_n14 n14 vss 1.5f ; estimated wire load
cwire_n15 n15 vss 1.5f ; estimated wire load
cwire_n16 n16 vss 1.5f ; estimated wire load
cwire_n17 n17 vss 1.5f ; estimated wire load
cwire_n18 n18 vss 1.5f ; estimated wire load
cwire_n19 n19 vss 1.5f ; estimated wire load
cwire_n20 n20 vss 1.5f ; estimated wire load
cwire_n21 n21 vss 1.5f ; estimated wire load
cwire_n22 n22 vss 1.5f ; estimated wire load
cwire_n23 n23 vss 1.5f ; estimated wire load
cwire_n24 n24 vss 1.5f ; estimated wire load
cwire_n25 n25 vss 1.5f ; estimated wire load
cwire_n26 n26 vss 1.5f ; estimated wire load
cwire_n27 n27 vss 1.5f ; estimated wire load
cwire_n28 n28 vss 1.5f ; estimated wire load
cwire_n29 n29 vss 1.5f ; estimated wire load
cwire_n30 n30 vss 1.5f ; estimated wire load
cwire_n31 n31 vss 1.5f ; estimated wire load
cwire_out out vss 2f ; estimated wire load
.ends clk_delay
