.subckt vtc vin vref clk cal trim0 trim1 trim2 trim3 trim4 range0 range1 lvl_up lvl_dn start stop vdd vss

* CLOCK INPUT
xclk_in_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 15 fF at the pin
xclk_in_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclk_buf_p clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; late_b waits on this edge as well as on hold_ref
xclk_buf_n clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CAL SELECT
xcal_p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcal_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRACK CLOCKS
* The pmos switches open one gate after the clock and the nmos switches one gate later.
* At the end of a conversion a switch closes only after late_b has risen and the plates
* have started to fall, so that little of a plate step returns to the source behind it.
* The track inverters pull up hard, so the nmos switches close soon after the plates fall,
* and pull down about as fast as late_b falls, so the switches are open before the plates
* rise. A weaker pull-down lowers the pad kick but lets the plates rise into a switch that
* still conducts at ff.
xhin_p0 hold_in clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhin_p1 hold_in cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin_p2 hold_in late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin_n0 hold_in clk_b hin_m0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhin_n1 hin_m0 cal_b hin_m1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhin_n2 hin_m1 late_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhcal_p0 hold_cal clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhcal_p1 hold_cal cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhcal_p2 hold_cal late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhcal_n0 hold_cal clk_b hcal_m0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhcal_n1 hcal_m0 cal hcal_m1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhcal_n2 hcal_m1 late_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhref_p0 hold_ref clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; drives late_b's NAND as well
xhref_p1 hold_ref vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhref_p2 hold_ref late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhref_n0 hold_ref clk_b href_m0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhref_n1 href_m0 vdd href_m1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhref_n2 href_m1 late_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtin_p track_in hold_in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtin_n track_in hold_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtcal_p track_cal hold_cal vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtcal_n track_cal hold_cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtref_p track_ref hold_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtref_n track_ref hold_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The plates rise once both switches of the reference side are open, and fall as soon as
* the clock falls.
xlate_p0 late_b hold_ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlate_p1 late_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; the plates fall and the switches close about 50 ps sooner at ss
xlate_n0 late_b clk_buf late_m vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; clk_buf comes last, so it sits at the output
xlate_n1 late_m hold_ref vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* TRACK AND HOLD
* Low-threshold switches, because a plain transmission gate is weakest at
* mid-rail, where both inputs sit. The held node must forget the last input within the
* track, about 500 ps at ss, so the switch and the held node settle in about 85 ps there.
xsin_n vin track_in held_in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsin_p vin hold_in held_in vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pulls the held node down after a high input, where the nmos is weak
xscal_n vref track_cal held_in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscal_p vref hold_cal held_in vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsref_n vref track_ref held_ref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsref_p vref hold_ref held_ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* always off, matches the cal switch on the input side
xsdum_n vref vss held_ref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsdum_p vref vdd held_ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HOLD CAPACITORS
* Every capacitor on a held node is a whole number of one 1 um MIM unit, so that the steps
* below are ratios of units and track over process, temperature and the MIM corner. The
* wide switches' junctions and overlaps add roughly seven units, which the hold capacitors
* give back.
xchold_in held_in vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=14 m=14
xchold_ref held_ref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=14 m=14

* BOOST
* Both held nodes rise by about a quarter of vdd once the switches are open, which gives the
* ramp pair and its tails their headroom. The extra units on the input side set the built-in
* lead.
xboost_in_p boost_in late_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; the plate is halfway about 55 ps after late_b at ss
xboost_in_n boost_in late_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xboost_ref_p boost_ref late_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xboost_ref_n boost_ref late_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcboost_in held_in boost_in sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=13 m=13 ; lifts the common mode back over the wider switches' charge, so the gain and the lead stay near range calibration's centre
xcboost_ref held_ref boost_ref sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=13 m=13
xclead_in held_in boost_in sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2
xclead_ref held_ref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2

* LEVEL SHIFT
* lvl_up raises the held reference and lvl_dn the held input, each by about 140 mV, which
* moves the threshold up or down. Each capacitor's plate is switched onto its side's boost
* plate or held at vss, so that it moves with the boost. Threshold training works from the
* measured shift curves.
xlub_p lvl_up_b lvl_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlub_n lvl_up_b lvl_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldb_p lvl_dn_b lvl_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldb_n lvl_dn_b lvl_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup_on_n boost_ref lvl_up shift_up vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsup_on_p boost_ref lvl_up_b shift_up vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsup_off shift_up lvl_up_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsdn_on_n boost_in lvl_dn shift_dn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsdn_on_p boost_in lvl_dn_b shift_dn vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsdn_off shift_dn lvl_dn_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcup held_ref shift_up sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xcdn held_in shift_dn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=5 m=5
xcup_dummy held_in vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xcdn_dummy held_ref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=5 m=5

* TRIM
* Binary units drive a node that couples into the held reference through its own capacitor,
* which divides a unit's step to about 2.5 mV. A unit whose bit is low is switched onto the
* boost plate and rises with it, so the reference falls and the lead grows with the code.
* The node is cleared while tracking.
xtb0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts0_on_n boost_ref trim0_b trim_plate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts0_on_p boost_ref trim0 trim_plate0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xts0_off trim_plate0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctrim0 trim_ref trim_plate0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtb1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1_on_n boost_ref trim1_b trim_plate1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xts1_on_p boost_ref trim1 trim_plate1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xts1_off trim_plate1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xctrim1 trim_ref trim_plate1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2
xtb2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2_on_n boost_ref trim2_b trim_plate2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xts2_on_p boost_ref trim2 trim_plate2 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xts2_off trim_plate2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xctrim2 trim_ref trim_plate2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xtb3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts3_on_n boost_ref trim3_b trim_plate3 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xts3_on_p boost_ref trim3 trim_plate3 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xts3_off trim_plate3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xctrim3 trim_ref trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8
xtb4_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts4_on_n boost_ref trim4_b trim_plate4 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xts4_on_p boost_ref trim4 trim_plate4 vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xts4_off trim_plate4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xctrim4 trim_ref trim_plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=16 m=16
xctrim_fixed trim_ref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=18 m=18
xccouple_ref held_ref trim_ref sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xclear_ref trim_ref track_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The same network on the input side at code 16, its 15 rising units tied to the boost plate
xctin_up trim_in boost_in sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=15 m=15
xctin_low trim_in vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=16 m=16
xctin_fixed trim_in vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=18 m=18
xccouple_in held_in trim_in sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xclear_in trim_in track_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
xbias vbn vdd vss vtc_bias

* RAMP CLOCK
* taken from the reference boost plate, so that the ramps start only once every plate has
* nearly settled, and released by the clock, so that the precharge starts at once
xrsense_p0 ramp_clk_b boost_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsense_p1 ramp_clk_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsense_n0 ramp_clk_b boost_ref rsense_m0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrsense_n1 rsense_m0 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrclk_p ramp_clk ramp_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrclk_n ramp_clk ramp_clk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches the sensing inverter's gate on the input side's plate
xrsense_dummy_p0 rsense_dummy boost_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsense_dummy_p1 rsense_dummy vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsense_dummy_n0 rsense_dummy boost_in rsense_dummy_m0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrsense_dummy_n1 rsense_dummy_m0 vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RAMPS
* An nmos pair on one common tail, with nothing between the sources. The gain is the ramp time
* times the pair's gm/ID, both set by the tail current, so the range steps that current. The
* foot closes as the precharge opens, so no current flows while tracking. It sits above the
* tail, so that the tail's gates, and the bias, see no step.
xpre_in ramp_in ramp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; precharges within one UI
xpre_ref ramp_ref ramp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_in ramp_in held_in source vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong inversion, so +-200 mV does not steer the whole tail
xpair_ref ramp_ref held_ref source vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoot source ramp_clk tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cwire_ramp_in ramp_in vss 1f
cwire_ramp_ref ramp_ref vss 1f

* RAMP RANGE
* Each finger carries a sixteenth of the bias diode's current. range0 adds 13 fingers and range1
* adds 26 to the 40 that are always on, which shortens the ramps and lowers the gain.
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 mult=40 m=40 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail0 tail0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 mult=13 m=13 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 mult=26 m=26 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrange0 tail range0 tail0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrange1 tail range1 tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* THRESHOLD INVERTERS
* Skewed high, so the ramp trips early
xstart_p start ramp_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_n start ramp_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstop_p stop ramp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstop_n stop ramp_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vtc
