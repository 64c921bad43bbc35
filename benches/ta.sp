time amplifier gain, linearity, delay and energy

* DRIVER AND LOAD
* Wn 1 um, Wp 2 um inverters stand for the converter's output stage and the TDC's input stage
.subckt bench_inverter in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

* SUPPLIES
Vdd vdd 0 {vdd}
Vta vdd_ta 0 {vdd}

* WINDOW
* en is high 1.875 ns of every 2.5 ns, the second window is measured
Ven en_src 0 pulse({vdd} 0 0.5n 40p 40p 1.835n 2.5n)

* INPUT 0 PS
Vsa_0 sa_src_0 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_0 sb_src_0 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Rsa_0 sa_src_0 sa_g_0 200
Rsb_0 sb_src_0 sb_g_0 200
Ren_0 en_src en_g_0 200
Xda_0 sa_g_0 sa_0 vdd 0 bench_inverter
Xdb_0 sb_g_0 sb_0 vdd 0 bench_inverter
Xde_0 en_g_0 en_0 vdd 0 bench_inverter
Xta_0 sa_0 sb_0 en_0 oa_0 ob_0 vdd_ta 0 time_amp
Xla_0 oa_0 la_0 vdd 0 bench_inverter
Xlb_0 ob_0 lb_0 vdd 0 bench_inverter

* INPUT 10 PS
Vsa_10 sa_src_10 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_10 sb_src_10 0 pulse({vdd} 0 0.810n 40p 40p 1.5n 2.5n)
Rsa_10 sa_src_10 sa_g_10 200
Rsb_10 sb_src_10 sb_g_10 200
Ren_10 en_src en_g_10 200
Xda_10 sa_g_10 sa_10 vdd 0 bench_inverter
Xdb_10 sb_g_10 sb_10 vdd 0 bench_inverter
Xde_10 en_g_10 en_10 vdd 0 bench_inverter
Xta_10 sa_10 sb_10 en_10 oa_10 ob_10 vdd_ta 0 time_amp
Xla_10 oa_10 la_10 vdd 0 bench_inverter
Xlb_10 ob_10 lb_10 vdd 0 bench_inverter

* INPUT 20 PS
Vsa_20 sa_src_20 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_20 sb_src_20 0 pulse({vdd} 0 0.820n 40p 40p 1.5n 2.5n)
Rsa_20 sa_src_20 sa_g_20 200
Rsb_20 sb_src_20 sb_g_20 200
Ren_20 en_src en_g_20 200
Xda_20 sa_g_20 sa_20 vdd 0 bench_inverter
Xdb_20 sb_g_20 sb_20 vdd 0 bench_inverter
Xde_20 en_g_20 en_20 vdd 0 bench_inverter
Xta_20 sa_20 sb_20 en_20 oa_20 ob_20 vdd_ta 0 time_amp
Xla_20 oa_20 la_20 vdd 0 bench_inverter
Xlb_20 ob_20 lb_20 vdd 0 bench_inverter

* INPUT 30 PS
Vsa_30 sa_src_30 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_30 sb_src_30 0 pulse({vdd} 0 0.830n 40p 40p 1.5n 2.5n)
Rsa_30 sa_src_30 sa_g_30 200
Rsb_30 sb_src_30 sb_g_30 200
Ren_30 en_src en_g_30 200
Xda_30 sa_g_30 sa_30 vdd 0 bench_inverter
Xdb_30 sb_g_30 sb_30 vdd 0 bench_inverter
Xde_30 en_g_30 en_30 vdd 0 bench_inverter
Xta_30 sa_30 sb_30 en_30 oa_30 ob_30 vdd_ta 0 time_amp
Xla_30 oa_30 la_30 vdd 0 bench_inverter
Xlb_30 ob_30 lb_30 vdd 0 bench_inverter

* INPUT 40 PS
Vsa_40 sa_src_40 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_40 sb_src_40 0 pulse({vdd} 0 0.840n 40p 40p 1.5n 2.5n)
Rsa_40 sa_src_40 sa_g_40 200
Rsb_40 sb_src_40 sb_g_40 200
Ren_40 en_src en_g_40 200
Xda_40 sa_g_40 sa_40 vdd 0 bench_inverter
Xdb_40 sb_g_40 sb_40 vdd 0 bench_inverter
Xde_40 en_g_40 en_40 vdd 0 bench_inverter
Xta_40 sa_40 sb_40 en_40 oa_40 ob_40 vdd_ta 0 time_amp
Xla_40 oa_40 la_40 vdd 0 bench_inverter
Xlb_40 ob_40 lb_40 vdd 0 bench_inverter

* INPUT 50 PS
Vsa_50 sa_src_50 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_50 sb_src_50 0 pulse({vdd} 0 0.850n 40p 40p 1.5n 2.5n)
Rsa_50 sa_src_50 sa_g_50 200
Rsb_50 sb_src_50 sb_g_50 200
Ren_50 en_src en_g_50 200
Xda_50 sa_g_50 sa_50 vdd 0 bench_inverter
Xdb_50 sb_g_50 sb_50 vdd 0 bench_inverter
Xde_50 en_g_50 en_50 vdd 0 bench_inverter
Xta_50 sa_50 sb_50 en_50 oa_50 ob_50 vdd_ta 0 time_amp
Xla_50 oa_50 la_50 vdd 0 bench_inverter
Xlb_50 ob_50 lb_50 vdd 0 bench_inverter

* INPUT 60 PS
Vsa_60 sa_src_60 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_60 sb_src_60 0 pulse({vdd} 0 0.860n 40p 40p 1.5n 2.5n)
Rsa_60 sa_src_60 sa_g_60 200
Rsb_60 sb_src_60 sb_g_60 200
Ren_60 en_src en_g_60 200
Xda_60 sa_g_60 sa_60 vdd 0 bench_inverter
Xdb_60 sb_g_60 sb_60 vdd 0 bench_inverter
Xde_60 en_g_60 en_60 vdd 0 bench_inverter
Xta_60 sa_60 sb_60 en_60 oa_60 ob_60 vdd_ta 0 time_amp
Xla_60 oa_60 la_60 vdd 0 bench_inverter
Xlb_60 ob_60 lb_60 vdd 0 bench_inverter

* INPUT 80 PS
Vsa_80 sa_src_80 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_80 sb_src_80 0 pulse({vdd} 0 0.880n 40p 40p 1.5n 2.5n)
Rsa_80 sa_src_80 sa_g_80 200
Rsb_80 sb_src_80 sb_g_80 200
Ren_80 en_src en_g_80 200
Xda_80 sa_g_80 sa_80 vdd 0 bench_inverter
Xdb_80 sb_g_80 sb_80 vdd 0 bench_inverter
Xde_80 en_g_80 en_80 vdd 0 bench_inverter
Xta_80 sa_80 sb_80 en_80 oa_80 ob_80 vdd_ta 0 time_amp
Xla_80 oa_80 la_80 vdd 0 bench_inverter
Xlb_80 ob_80 lb_80 vdd 0 bench_inverter

* INPUT 100 PS
Vsa_100 sa_src_100 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Vsb_100 sb_src_100 0 pulse({vdd} 0 0.900n 40p 40p 1.5n 2.5n)
Rsa_100 sa_src_100 sa_g_100 200
Rsb_100 sb_src_100 sb_g_100 200
Ren_100 en_src en_g_100 200
Xda_100 sa_g_100 sa_100 vdd 0 bench_inverter
Xdb_100 sb_g_100 sb_100 vdd 0 bench_inverter
Xde_100 en_g_100 en_100 vdd 0 bench_inverter
Xta_100 sa_100 sb_100 en_100 oa_100 ob_100 vdd_ta 0 time_amp
Xla_100 oa_100 la_100 vdd 0 bench_inverter
Xlb_100 ob_100 lb_100 vdd 0 bench_inverter

* INPUT -20 PS
Vsa_m20 sa_src_m20 0 pulse({vdd} 0 0.820n 40p 40p 1.5n 2.5n)
Vsb_m20 sb_src_m20 0 pulse({vdd} 0 0.800n 40p 40p 1.5n 2.5n)
Rsa_m20 sa_src_m20 sa_g_m20 200
Rsb_m20 sb_src_m20 sb_g_m20 200
Ren_m20 en_src en_g_m20 200
Xda_m20 sa_g_m20 sa_m20 vdd 0 bench_inverter
Xdb_m20 sb_g_m20 sb_m20 vdd 0 bench_inverter
Xde_m20 en_g_m20 en_m20 vdd 0 bench_inverter
Xta_m20 sa_m20 sb_m20 en_m20 oa_m20 ob_m20 vdd_ta 0 time_amp
Xla_m20 oa_m20 la_m20 vdd 0 bench_inverter
Xlb_m20 ob_m20 lb_m20 vdd 0 bench_inverter

.tran 0.5p 5.5n

.control
run
let half = v(vdd)[0] / 2

* EDGES IN THE SECOND WINDOW
meas tran in_0 trig v(sa_0) val=$&half rise=1 td=3n targ v(sb_0) val=$&half rise=1 td=3n
meas tran out_0 trig v(oa_0) val=$&half rise=1 td=3n targ v(ob_0) val=$&half rise=1 td=3n
meas tran late_in_0 when v(sb_0)=$&half rise=1 td=3n
meas tran late_out_0 when v(ob_0)=$&half rise=1 td=3n
meas tran in_10 trig v(sa_10) val=$&half rise=1 td=3n targ v(sb_10) val=$&half rise=1 td=3n
meas tran out_10 trig v(oa_10) val=$&half rise=1 td=3n targ v(ob_10) val=$&half rise=1 td=3n
meas tran late_in_10 when v(sb_10)=$&half rise=1 td=3n
meas tran late_out_10 when v(ob_10)=$&half rise=1 td=3n
meas tran in_20 trig v(sa_20) val=$&half rise=1 td=3n targ v(sb_20) val=$&half rise=1 td=3n
meas tran out_20 trig v(oa_20) val=$&half rise=1 td=3n targ v(ob_20) val=$&half rise=1 td=3n
meas tran late_in_20 when v(sb_20)=$&half rise=1 td=3n
meas tran late_out_20 when v(ob_20)=$&half rise=1 td=3n
meas tran in_30 trig v(sa_30) val=$&half rise=1 td=3n targ v(sb_30) val=$&half rise=1 td=3n
meas tran out_30 trig v(oa_30) val=$&half rise=1 td=3n targ v(ob_30) val=$&half rise=1 td=3n
meas tran late_in_30 when v(sb_30)=$&half rise=1 td=3n
meas tran late_out_30 when v(ob_30)=$&half rise=1 td=3n
meas tran in_40 trig v(sa_40) val=$&half rise=1 td=3n targ v(sb_40) val=$&half rise=1 td=3n
meas tran out_40 trig v(oa_40) val=$&half rise=1 td=3n targ v(ob_40) val=$&half rise=1 td=3n
meas tran late_in_40 when v(sb_40)=$&half rise=1 td=3n
meas tran late_out_40 when v(ob_40)=$&half rise=1 td=3n
meas tran in_50 trig v(sa_50) val=$&half rise=1 td=3n targ v(sb_50) val=$&half rise=1 td=3n
meas tran out_50 trig v(oa_50) val=$&half rise=1 td=3n targ v(ob_50) val=$&half rise=1 td=3n
meas tran late_in_50 when v(sb_50)=$&half rise=1 td=3n
meas tran late_out_50 when v(ob_50)=$&half rise=1 td=3n
meas tran in_60 trig v(sa_60) val=$&half rise=1 td=3n targ v(sb_60) val=$&half rise=1 td=3n
meas tran out_60 trig v(oa_60) val=$&half rise=1 td=3n targ v(ob_60) val=$&half rise=1 td=3n
meas tran late_in_60 when v(sb_60)=$&half rise=1 td=3n
meas tran late_out_60 when v(ob_60)=$&half rise=1 td=3n
meas tran in_80 trig v(sa_80) val=$&half rise=1 td=3n targ v(sb_80) val=$&half rise=1 td=3n
meas tran out_80 trig v(oa_80) val=$&half rise=1 td=3n targ v(ob_80) val=$&half rise=1 td=3n
meas tran late_in_80 when v(sb_80)=$&half rise=1 td=3n
meas tran late_out_80 when v(ob_80)=$&half rise=1 td=3n
meas tran in_100 trig v(sa_100) val=$&half rise=1 td=3n targ v(sb_100) val=$&half rise=1 td=3n
meas tran out_100 trig v(oa_100) val=$&half rise=1 td=3n targ v(ob_100) val=$&half rise=1 td=3n
meas tran late_in_100 when v(sb_100)=$&half rise=1 td=3n
meas tran late_out_100 when v(ob_100)=$&half rise=1 td=3n
meas tran in_m20 trig v(sa_m20) val=$&half rise=1 td=3n targ v(sb_m20) val=$&half rise=1 td=3n
meas tran out_m20 trig v(oa_m20) val=$&half rise=1 td=3n targ v(ob_m20) val=$&half rise=1 td=3n
meas tran late_in_m20 when v(sa_m20)=$&half rise=1 td=3n
meas tran late_out_m20 when v(oa_m20)=$&half rise=1 td=3n
meas tran charge integ i(Vta) from=3n to=5.5n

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
let in_ps_0 = 1e12 * in_0
let out_ps_0 = 1e12 * out_0
echo "in_ps_0 = $&in_ps_0"
echo "out_ps_0 = $&out_ps_0"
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
let in_ps_80 = 1e12 * in_80
let out_ps_80 = 1e12 * out_80
echo "in_ps_80 = $&in_ps_80"
echo "out_ps_80 = $&out_ps_80"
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
let energy_pj = -1e12 * charge * 2 * half / 10
echo "energy_pj = $&energy_pj"
.endc

.end
