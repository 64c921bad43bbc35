.subckt tx_driver din en out vdd vss

* ENABLE GATING
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NAND drives the pull-up gate (about 40 fF)
xnan1 pg din nan vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnan2 nan en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnap1 pg din vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnap2 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NOR drives the pull-down gate (about 18 fF)
xnon1 ng din vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnon2 ng enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnop1 nop din vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnop2 ng enb nop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STAGE
* 65 to 85 ohm each way, so the series resistor sets most of the 500 ohm
xoutn drv ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
xoutp drv pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
* 1.5 mA is 0.53 mA/um in the 2.85 um body, and the heads are about 115 ohm of its 435 ohm
xser drv out vss sky130_fd_pr__res_high_po_2p85 l=2.8

* ESD
* The kit puts a sub-nanohm rs on each diode, an internal node that stalls the
* transient at every pad edge. rs_int=0 drops it, as the kit's own esd variants do.
* 16 to 20 fF each at mid-rail
xesdn vss out sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=24 rs_int=0
xesdp out vdd sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=30 rs_int=0

* estimated wire load: die pad metal under the micro-bump and the route to ESD and resistor
cwire_out out vss 63f

.ends tx_driver
