.subckt clk_rx_buffer in out vdd vss

* AC COUPLING
* 206 fF against the inverter input (with Miller) keeps 98 % of the pad swing at g at 800 MHz.
XCc in g sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SELF-BIASED INVERTER
* About 260 kohm from output to input, seen as roughly 25 kohm at g through the inverter's gain of 10, so
* the coupling corner sits near 25 MHz. The bias is the inverter's own trip point, so it holds from the
* operating point and needs no settling when the clock starts.
XRf g o1 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
* Wp/Wn = 2.8 puts the trip point at mid-rail (nfet_01v8.csv and pfet_01v8.csv: 33 and 11.6 uA/um at 0.9 V).
XMp1 o1 g vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMn1 o1 g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESTORING STAGES
* The first copies the self-biased inverter, so its trip point sits at the bias at every corner and the
* duty cycle survives the small swing on o1.
XMp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn3 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp4 out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMn4 out o3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* WIRE LOADS
cwire_g g vss 1f ; estimated wire load
cwire_o1 o1 vss 1f ; estimated wire load
cwire_out out vss 3f ; estimated wire load

.ends clk_rx_buffer
