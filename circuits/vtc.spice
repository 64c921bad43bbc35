.subckt vtc vin vref clk cal trim0 trim1 trim2 trim3 trim4 range0 range1 lvl_up lvl_dn start stop vdd vss

* CLOCK BUFFER
xclk_in_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 9 fF at the pin
xclk_in_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xclk_buf_p clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_buf_n clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CAL SELECT
xcal_p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcal_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRACK CLOCKS
* Three matched NOR gates, clk_buf on the inner pmos of each, so that all
* switches open at the same moment whatever the cal setting.
xtin_pa tin_m cal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtin_pb track_in clk_buf tin_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtin_na track_in cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin_nb track_in clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtcal_pa tcal_m cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtcal_pb track_cal clk_buf tcal_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtcal_na track_cal cal_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtcal_nb track_cal clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtref_pa tref_m vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtref_pb track_ref clk_buf tref_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtref_na track_ref vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtref_nb track_ref clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin_p hold_in track_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhin_n hold_in track_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhcal_p hold_cal track_cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhcal_n hold_cal track_cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhref_p hold_ref track_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhref_n hold_ref track_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRACK AND HOLD
* Low-threshold switches, because a plain transmission gate is weakest at
* mid-rail, where both inputs sit.
xsin_n vin track_in held_in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin_p vin hold_in held_in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscal_n vref track_cal held_in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscal_p vref hold_cal held_in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsref_n vref track_ref held_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsref_p vref hold_ref held_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* always off, matches the cal switch on the input side
xsdum_n vref vss held_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdum_p vref vdd held_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchold_in held_in vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xchold_ref held_ref vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* RAMP CLOCK
* Taken one stage ahead of the track clocks. The ramps start while the
* switches are still closing, so the first kick on the held nodes returns
* to the sources.
xrclk_p ramp_clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrclk_n ramp_clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RAMPS
* One starved inverter a side, each with its own foot, so the held voltage
* alone sets the discharge current of its ramp.
xpre_in ramp_in ramp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_in ramp_in held_in foot_in vss sky130_fd_pr__nfet_01v8_lvt w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58
xfoot_in foot_in ramp_clk vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 ; degeneration
xpre_ref ramp_ref ramp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_ref ramp_ref held_ref foot_ref vss sky130_fd_pr__nfet_01v8_lvt w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58
xfoot_ref foot_ref ramp_clk vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58
xcramp_in vss ramp_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcramp_ref vss ramp_ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcextra vss ramp_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* always off, matches the drains of the trim switches on the reference ramp
xtrim_dummy ramp_in vdd trim_dummy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=31 m=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RAMP RANGE
* Each range step adds capacitance to both ramps, 1.6 times as much on the
* reference side, so ramp time, gain and built-in lead all grow with the code.
* The capacitors are switched at their channel side, which keeps series
* switches out of the ramps: a driver low inverts the channel, a driver high
* leaves it depleted. Calibration keeps range 1 at the slow and typical corners
* and range 3 at the fast, cold one.
xdrive_in0_p range0_in range0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrive_in0_n range0_in range0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_ref0_p range0_ref range0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive_ref0_n range0_ref range0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrive_in1_p range1_in range1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrive_in1_n range1_in range1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrive_ref1_p range1_ref range1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrive_ref1_n range1_ref range1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrange_in0 range0_in ramp_in range0_in vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xcrange_ref0 range0_ref ramp_ref range0_ref vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.5 ad=2.117 as=2.117 pd=15.18 ps=15.18
xcrange_in1 range1_in ramp_in range1_in vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 mult=2 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
xcrange_ref1 range1_ref ramp_ref range1_ref vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.5 mult=2 m=2 ad=2.117 as=2.117 pd=15.18 ps=15.18
* always depleted, matches the larger depleted reference capacitors at range 0
xcrange_dummy vdd ramp_in vdd vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 mult=3 m=3 ad=0.812 as=0.812 pd=6.18 ps=6.18

* TRIM
xtb0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb4_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* binary by multiplicity of one unit cell (pmos switch and nmos capacitor)
xts0 ramp_ref trim0_b tc0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc0 vss tc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1 ramp_ref trim1_b tc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc1 vss tc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2 ramp_ref trim2_b tc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc2 vss tc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts3 ramp_ref trim3_b tc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc3 vss tc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts4 ramp_ref trim4_b tc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc4 vss tc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LEVEL SHIFT
* Sized on the measured lead curve, not on the small-signal gain, because the
* lead is concave. At tt, range 1, the small-signal shifts read -111 and +177 mV
* (56 and 89 ps), and +120 mV with lvl_up lands 9 mV from the unshifted
* zero-input lead, -120 mV with lvl_dn 40 mV. Threshold training works from the
* measured shift curves, not from these figures.
xlub_p lvl_up_b lvl_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlub_n lvl_up_b lvl_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldb_p lvl_dn_b lvl_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldb_n lvl_dn_b lvl_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup ramp_in lvl_up_b shift_up vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcup vss shift_up vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.5 ad=2.755 as=2.755 pd=19.58 ps=19.58
xsdn ramp_ref lvl_dn_b shift_dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdn vss shift_dn vss vss sky130_fd_pr__nfet_01v8 w=33 l=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58

* THRESHOLD INVERTERS
* Skewed high, so the ramp trips early and needs less current
xstart_p start ramp_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart_n start ramp_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstop_p stop ramp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop_n stop ramp_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends vtc
