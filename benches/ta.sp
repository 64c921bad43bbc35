Time amplifier gain, linearity, delay and energy

* Each time amplifier is fed as in a sub-lane. Start and stop come from copies of the VTC's
* threshold inverters, driven by ramps as steep as the VTC's ramp nodes near their trip point
* at tt (about 11 V/ns, 165 ps for the whole swing). en comes from a copy of the timing
* generator's en driver with the VTC's clock input on it. The TDC's front end is the load and is
* reset in the fourth UI of each window.

* STAND-INS
.subckt vtc_output ramp out vdd vss
Xp out ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn out ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vtc_output

.subckt en_driver in out vdd vss
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* the VTC's clock input
Xn3 clk_b out vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp3 clk_b out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends en_driver

.subckt rst_driver in out vdd vss
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
.ends rst_driver

* TDC FRONT END
* The amplifier's outputs drive only the TDC's start head and stop stage 0. Each copy carries
* those, with the T_0 load and start stage 0 behind the head and the reset buffer that gates
* stage 0 (copied from tdc). The stages behind reach the amplifier's outputs only through two gate
* capacitances in series, and against the whole TDC no output edge moved by more than 0.002 ps.
* The stage cells come from the TDC's schematic, included here. signoff takes the tdc subcircuit
* itself out of the deck, so only the stage cells remain.
.include ../circuits/tdc.spice
.subckt tdc_front start stop rst vdd vss
XMrp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh start sh vdd vss tdc_head
XMch vss sh vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xs0 sh rstb s0 vdd vss tdc_gate
Xf0 stop rstb f0 vdd vss tdc_gate
.ends tdc_front

* SUPPLIES
Vdd vdd 0 {vdd}
Vta vdd_ta 0 {vdd}

* WINDOW
* en is high 1.875 ns of every 2.5 ns and rst for the rest. The ramps fall 300 ps after en rises
* and rise again shortly after en falls. The run starts with en high, 100 ps before the first
* ramp edge, because until that edge the circuit only holds its DC point. The first window only
* settles the circuit, and the second window, from 2.3 ns, is measured, which is what a sub-lane
* sees after every reset. With the old first stages start1 was still at 1.65 V at tt when that
* window opened, and edges read from the DC point were up to 0.5 ps off at 60 ps and 2 ps at
* 100 ps.
Ven en_src 0 pulse({vdd} 0 1.675n 40p 40p 0.585n 2.5n)
Vrst rst_src 0 pulse(0 {vdd} 1.675n 40p 40p 0.585n 2.5n)

* The rows use 10 to 60 ps. 100 ps shows the end of the linear range and -20 ps the sign.

* INPUT 10 PS
Vra_10 ra_10 0 pulse({vdd} 0 100p 165p 40p 1.5n 2.5n)
Vrb_10 rb_10 0 pulse({vdd} 0 110p 165p 40p 1.5n 2.5n)
Xva_10 ra_10 sa_10 vdd 0 vtc_output
Xvb_10 rb_10 sb_10 vdd 0 vtc_output
Xen_10 en_src en_10 vdd 0 en_driver
Xrst_10 rst_src rst_10 vdd 0 rst_driver
Xta_10 sa_10 sb_10 en_10 oa_10 ob_10 vdd_ta 0 time_amp
Xtdc_10 oa_10 ob_10 rst_10 vdd 0 tdc_front
Cwire_sa_10 sa_10 0 2f
Cwire_sb_10 sb_10 0 2f
Cwire_en_10 en_10 0 6f
Cwire_oa_10 oa_10 0 3f
Cwire_ob_10 ob_10 0 3f
Cwire_rst_10 rst_10 0 8f

* INPUT 20 PS
Vra_20 ra_20 0 pulse({vdd} 0 100p 165p 40p 1.5n 2.5n)
Vrb_20 rb_20 0 pulse({vdd} 0 120p 165p 40p 1.5n 2.5n)
Xva_20 ra_20 sa_20 vdd 0 vtc_output
Xvb_20 rb_20 sb_20 vdd 0 vtc_output
Xen_20 en_src en_20 vdd 0 en_driver
Xrst_20 rst_src rst_20 vdd 0 rst_driver
Xta_20 sa_20 sb_20 en_20 oa_20 ob_20 vdd_ta 0 time_amp
Xtdc_20 oa_20 ob_20 rst_20 vdd 0 tdc_front
Cwire_sa_20 sa_20 0 2f
Cwire_sb_20 sb_20 0 2f
Cwire_en_20 en_20 0 6f
Cwire_oa_20 oa_20 0 3f
Cwire_ob_20 ob_20 0 3f
Cwire_rst_20 rst_20 0 8f

* INPUT 30 PS
Vra_30 ra_30 0 pulse({vdd} 0 100p 165p 40p 1.5n 2.5n)
Vrb_30 rb_30 0 pulse({vdd} 0 130p 165p 40p 1.5n 2.5n)
Xva_30 ra_30 sa_30 vdd 0 vtc_output
Xvb_30 rb_30 sb_30 vdd 0 vtc_output
Xen_30 en_src en_30 vdd 0 en_driver
Xrst_30 rst_src rst_30 vdd 0 rst_driver
Xta_30 sa_30 sb_30 en_30 oa_30 ob_30 vdd_ta 0 time_amp
Xtdc_30 oa_30 ob_30 rst_30 vdd 0 tdc_front
Cwire_sa_30 sa_30 0 2f
Cwire_sb_30 sb_30 0 2f
Cwire_en_30 en_30 0 6f
Cwire_oa_30 oa_30 0 3f
Cwire_ob_30 ob_30 0 3f
Cwire_rst_30 rst_30 0 8f

* INPUT 40 PS
Vra_40 ra_40 0 pulse({vdd} 0 100p 165p 40p 1.5n 2.5n)
Vrb_40 rb_40 0 pulse({vdd} 0 140p 165p 40p 1.5n 2.5n)
Xva_40 ra_40 sa_40 vdd 0 vtc_output
Xvb_40 rb_40 sb_40 vdd 0 vtc_output
Xen_40 en_src en_40 vdd 0 en_driver
Xrst_40 rst_src rst_40 vdd 0 rst_driver
Xta_40 sa_40 sb_40 en_40 oa_40 ob_40 vdd_ta 0 time_amp
Xtdc_40 oa_40 ob_40 rst_40 vdd 0 tdc_front
Cwire_sa_40 sa_40 0 2f
Cwire_sb_40 sb_40 0 2f
Cwire_en_40 en_40 0 6f
Cwire_oa_40 oa_40 0 3f
Cwire_ob_40 ob_40 0 3f
Cwire_rst_40 rst_40 0 8f

* INPUT 50 PS
Vra_50 ra_50 0 pulse({vdd} 0 100p 165p 40p 1.5n 2.5n)
Vrb_50 rb_50 0 pulse({vdd} 0 150p 165p 40p 1.5n 2.5n)
Xva_50 ra_50 sa_50 vdd 0 vtc_output
Xvb_50 rb_50 sb_50 vdd 0 vtc_output
Xen_50 en_src en_50 vdd 0 en_driver
Xrst_50 rst_src rst_50 vdd 0 rst_driver
Xta_50 sa_50 sb_50 en_50 oa_50 ob_50 vdd_ta 0 time_amp
Xtdc_50 oa_50 ob_50 rst_50 vdd 0 tdc_front
Cwire_sa_50 sa_50 0 2f
Cwire_sb_50 sb_50 0 2f
Cwire_en_50 en_50 0 6f
Cwire_oa_50 oa_50 0 3f
Cwire_ob_50 ob_50 0 3f
Cwire_rst_50 rst_50 0 8f

* INPUT 60 PS
Vra_60 ra_60 0 pulse({vdd} 0 100p 165p 40p 1.5n 2.5n)
Vrb_60 rb_60 0 pulse({vdd} 0 160p 165p 40p 1.5n 2.5n)
Xva_60 ra_60 sa_60 vdd 0 vtc_output
Xvb_60 rb_60 sb_60 vdd 0 vtc_output
Xen_60 en_src en_60 vdd 0 en_driver
Xrst_60 rst_src rst_60 vdd 0 rst_driver
Xta_60 sa_60 sb_60 en_60 oa_60 ob_60 vdd_ta 0 time_amp
Xtdc_60 oa_60 ob_60 rst_60 vdd 0 tdc_front
Cwire_sa_60 sa_60 0 2f
Cwire_sb_60 sb_60 0 2f
Cwire_en_60 en_60 0 6f
Cwire_oa_60 oa_60 0 3f
Cwire_ob_60 ob_60 0 3f
Cwire_rst_60 rst_60 0 8f

* INPUT 100 PS
Vra_100 ra_100 0 pulse({vdd} 0 100p 165p 40p 1.5n 2.5n)
Vrb_100 rb_100 0 pulse({vdd} 0 200p 165p 40p 1.5n 2.5n)
Xva_100 ra_100 sa_100 vdd 0 vtc_output
Xvb_100 rb_100 sb_100 vdd 0 vtc_output
Xen_100 en_src en_100 vdd 0 en_driver
Xrst_100 rst_src rst_100 vdd 0 rst_driver
Xta_100 sa_100 sb_100 en_100 oa_100 ob_100 vdd_ta 0 time_amp
Xtdc_100 oa_100 ob_100 rst_100 vdd 0 tdc_front
Cwire_sa_100 sa_100 0 2f
Cwire_sb_100 sb_100 0 2f
Cwire_en_100 en_100 0 6f
Cwire_oa_100 oa_100 0 3f
Cwire_ob_100 ob_100 0 3f
Cwire_rst_100 rst_100 0 8f

* INPUT -20 PS
Vra_m20 ra_m20 0 pulse({vdd} 0 120p 165p 40p 1.5n 2.5n)
Vrb_m20 rb_m20 0 pulse({vdd} 0 100p 165p 40p 1.5n 2.5n)
Xva_m20 ra_m20 sa_m20 vdd 0 vtc_output
Xvb_m20 rb_m20 sb_m20 vdd 0 vtc_output
Xen_m20 en_src en_m20 vdd 0 en_driver
Xrst_m20 rst_src rst_m20 vdd 0 rst_driver
Xta_m20 sa_m20 sb_m20 en_m20 oa_m20 ob_m20 vdd_ta 0 time_amp
Xtdc_m20 oa_m20 ob_m20 rst_m20 vdd 0 tdc_front
Cwire_sa_m20 sa_m20 0 2f
Cwire_sb_m20 sb_m20 0 2f
Cwire_en_m20 en_m20 0 6f
Cwire_oa_m20 oa_m20 0 3f
Cwire_ob_m20 ob_m20 0 3f
Cwire_rst_m20 rst_m20 0 8f

* A 3 ps largest step moved no output edge by more than 0.09 ps against 2 ps at tt.
.tran 2p 4.175n 0 3p

.control
run
let half = v(vdd)[0] / 2

* EDGES IN THE SECOND WINDOW
meas tran in_10 trig v(sa_10) val=$&half rise=1 td=2.3n targ v(sb_10) val=$&half rise=1 td=2.3n
meas tran out_10 trig v(oa_10) val=$&half rise=1 td=2.3n targ v(ob_10) val=$&half rise=1 td=2.3n
meas tran late_in_10 when v(sb_10)=$&half rise=1 td=2.3n
meas tran late_out_10 when v(ob_10)=$&half rise=1 td=2.3n
meas tran in_20 trig v(sa_20) val=$&half rise=1 td=2.3n targ v(sb_20) val=$&half rise=1 td=2.3n
meas tran out_20 trig v(oa_20) val=$&half rise=1 td=2.3n targ v(ob_20) val=$&half rise=1 td=2.3n
meas tran late_in_20 when v(sb_20)=$&half rise=1 td=2.3n
meas tran late_out_20 when v(ob_20)=$&half rise=1 td=2.3n
meas tran in_30 trig v(sa_30) val=$&half rise=1 td=2.3n targ v(sb_30) val=$&half rise=1 td=2.3n
meas tran out_30 trig v(oa_30) val=$&half rise=1 td=2.3n targ v(ob_30) val=$&half rise=1 td=2.3n
meas tran late_in_30 when v(sb_30)=$&half rise=1 td=2.3n
meas tran late_out_30 when v(ob_30)=$&half rise=1 td=2.3n
meas tran in_40 trig v(sa_40) val=$&half rise=1 td=2.3n targ v(sb_40) val=$&half rise=1 td=2.3n
meas tran out_40 trig v(oa_40) val=$&half rise=1 td=2.3n targ v(ob_40) val=$&half rise=1 td=2.3n
meas tran late_in_40 when v(sb_40)=$&half rise=1 td=2.3n
meas tran late_out_40 when v(ob_40)=$&half rise=1 td=2.3n
meas tran in_50 trig v(sa_50) val=$&half rise=1 td=2.3n targ v(sb_50) val=$&half rise=1 td=2.3n
meas tran out_50 trig v(oa_50) val=$&half rise=1 td=2.3n targ v(ob_50) val=$&half rise=1 td=2.3n
meas tran late_in_50 when v(sb_50)=$&half rise=1 td=2.3n
meas tran late_out_50 when v(ob_50)=$&half rise=1 td=2.3n
meas tran in_60 trig v(sa_60) val=$&half rise=1 td=2.3n targ v(sb_60) val=$&half rise=1 td=2.3n
meas tran out_60 trig v(oa_60) val=$&half rise=1 td=2.3n targ v(ob_60) val=$&half rise=1 td=2.3n
meas tran late_in_60 when v(sb_60)=$&half rise=1 td=2.3n
meas tran late_out_60 when v(ob_60)=$&half rise=1 td=2.3n
meas tran in_100 trig v(sa_100) val=$&half rise=1 td=2.3n targ v(sb_100) val=$&half rise=1 td=2.3n
meas tran out_100 trig v(oa_100) val=$&half rise=1 td=2.3n targ v(ob_100) val=$&half rise=1 td=2.3n
meas tran late_in_100 when v(sb_100)=$&half rise=1 td=2.3n
meas tran late_out_100 when v(ob_100)=$&half rise=1 td=2.3n
meas tran in_m20 trig v(sa_m20) val=$&half rise=1 td=2.3n targ v(sb_m20) val=$&half rise=1 td=2.3n
meas tran out_m20 trig v(oa_m20) val=$&half rise=1 td=2.3n targ v(ob_m20) val=$&half rise=1 td=2.3n
meas tran late_in_m20 when v(sa_m20)=$&half rise=1 td=2.3n
meas tran late_out_m20 when v(oa_m20)=$&half rise=1 td=2.3n

* ENERGY
* One period, en falling to en falling, holds the second conversion and the reset before it,
* shared by eight copies.
meas tran charge integ i(Vta) from=1.675n to=4.175n

* FIGURES
let gain_10 = out_10 / in_10
echo "gain = $&gain_10"
let gain_20 = out_20 / in_20
echo "gain = $&gain_20"
let gain_30 = out_30 / in_30
echo "gain = $&gain_30"
let gain_40 = out_40 / in_40
echo "gain = $&gain_40"
let gain_50 = out_50 / in_50
echo "gain = $&gain_50"
let gain_60 = out_60 / in_60
echo "gain = $&gain_60"
let sx = in_10 + in_20 + in_30 + in_40 + in_50 + in_60
let sy = out_10 + out_20 + out_30 + out_40 + out_50 + out_60
let sxx = in_10^2 + in_20^2 + in_30^2 + in_40^2 + in_50^2 + in_60^2
let sxy = in_10*out_10 + in_20*out_20 + in_30*out_30 + in_40*out_40 + in_50*out_50 + in_60*out_60
let slope = (6 * sxy - sx * sy) / (6 * sxx - sx * sx)
let intercept = (sy - slope * sx) / 6
let deviation = abs(out_10 - intercept - slope * in_10)
if abs(out_20 - intercept - slope * in_20) > deviation
  let deviation = abs(out_20 - intercept - slope * in_20)
end
if abs(out_30 - intercept - slope * in_30) > deviation
  let deviation = abs(out_30 - intercept - slope * in_30)
end
if abs(out_40 - intercept - slope * in_40) > deviation
  let deviation = abs(out_40 - intercept - slope * in_40)
end
if abs(out_50 - intercept - slope * in_50) > deviation
  let deviation = abs(out_50 - intercept - slope * in_50)
end
if abs(out_60 - intercept - slope * in_60) > deviation
  let deviation = abs(out_60 - intercept - slope * in_60)
end
let nonlinearity_pct = 100 * deviation / (out_60 - out_10)
echo "nonlinearity_pct = $&nonlinearity_pct"
let fit_gain = slope
echo "fit_gain = $&fit_gain"
let in_ps_10 = 1e12 * in_10
let out_ps_10 = 1e12 * out_10
echo "in_ps_10 = $&in_ps_10"
echo "out_ps_10 = $&out_ps_10"
let in_ps_20 = 1e12 * in_20
let out_ps_20 = 1e12 * out_20
echo "in_ps_20 = $&in_ps_20"
echo "out_ps_20 = $&out_ps_20"
let in_ps_30 = 1e12 * in_30
let out_ps_30 = 1e12 * out_30
echo "in_ps_30 = $&in_ps_30"
echo "out_ps_30 = $&out_ps_30"
let in_ps_40 = 1e12 * in_40
let out_ps_40 = 1e12 * out_40
echo "in_ps_40 = $&in_ps_40"
echo "out_ps_40 = $&out_ps_40"
let in_ps_50 = 1e12 * in_50
let out_ps_50 = 1e12 * out_50
echo "in_ps_50 = $&in_ps_50"
echo "out_ps_50 = $&out_ps_50"
let in_ps_60 = 1e12 * in_60
let out_ps_60 = 1e12 * out_60
echo "in_ps_60 = $&in_ps_60"
echo "out_ps_60 = $&out_ps_60"
let in_ps_100 = 1e12 * in_100
let out_ps_100 = 1e12 * out_100
echo "in_ps_100 = $&in_ps_100"
echo "out_ps_100 = $&out_ps_100"
let in_ps_m20 = 1e12 * in_m20
let out_ps_m20 = 1e12 * out_m20
echo "in_ps_m20 = $&in_ps_m20"
echo "out_ps_m20 = $&out_ps_m20"
let delay = late_out_10 - late_in_10
if late_out_20 - late_in_20 > delay
  let delay = late_out_20 - late_in_20
end
if late_out_30 - late_in_30 > delay
  let delay = late_out_30 - late_in_30
end
if late_out_40 - late_in_40 > delay
  let delay = late_out_40 - late_in_40
end
if late_out_50 - late_in_50 > delay
  let delay = late_out_50 - late_in_50
end
if late_out_60 - late_in_60 > delay
  let delay = late_out_60 - late_in_60
end
let delay_ps = 1e12 * delay
echo "delay_ps = $&delay_ps"
let energy_pj = -1e12 * charge * 2 * half / 8
echo "energy_pj = $&energy_pj"
.endc

.end
