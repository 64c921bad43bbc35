* STAND-IN: clk_delay
* A tapped line of 63 digital steps of 18 ps after 120 ps, and a decoded 64:1 select.
.subckt clk_delay in d0 d1 d2 d3 d4 d5 out vdd vss
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model base d_buffer(rise_delay=100p fall_delay=100p)
.model step d_buffer(rise_delay=18p fall_delay=18p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.model gate_or d_or(rise_delay=10p fall_delay=10p)
cin in vss 10f
cd0 d0 vss 2f
cd1 d1 vss 2f
cd2 d2 vss 2f
cd3 d3 vss 2f
cd4 d4 vss 2f
cd5 d5 vss 2f
ainputs [in d0 d1 d2 d3 d4 d5] [din e0 e1 e2 e3 e4 e5] adc
ainv0 e0 n0 inv
ainv1 e1 n1 inv
ainv2 e2 n2 inv
ainv3 e3 n3 inv
ainv4 e4 n4 inv
ainv5 e5 n5 inv

* TAPS
abase din tap0 base
astep1 tap0 tap1 step
astep2 tap1 tap2 step
astep3 tap2 tap3 step
astep4 tap3 tap4 step
astep5 tap4 tap5 step
astep6 tap5 tap6 step
astep7 tap6 tap7 step
astep8 tap7 tap8 step
astep9 tap8 tap9 step
astep10 tap9 tap10 step
astep11 tap10 tap11 step
astep12 tap11 tap12 step
astep13 tap12 tap13 step
astep14 tap13 tap14 step
astep15 tap14 tap15 step
astep16 tap15 tap16 step
astep17 tap16 tap17 step
astep18 tap17 tap18 step
astep19 tap18 tap19 step
astep20 tap19 tap20 step
astep21 tap20 tap21 step
astep22 tap21 tap22 step
astep23 tap22 tap23 step
astep24 tap23 tap24 step
astep25 tap24 tap25 step
astep26 tap25 tap26 step
astep27 tap26 tap27 step
astep28 tap27 tap28 step
astep29 tap28 tap29 step
astep30 tap29 tap30 step
astep31 tap30 tap31 step
astep32 tap31 tap32 step
astep33 tap32 tap33 step
astep34 tap33 tap34 step
astep35 tap34 tap35 step
astep36 tap35 tap36 step
astep37 tap36 tap37 step
astep38 tap37 tap38 step
astep39 tap38 tap39 step
astep40 tap39 tap40 step
astep41 tap40 tap41 step
astep42 tap41 tap42 step
astep43 tap42 tap43 step
astep44 tap43 tap44 step
astep45 tap44 tap45 step
astep46 tap45 tap46 step
astep47 tap46 tap47 step
astep48 tap47 tap48 step
astep49 tap48 tap49 step
astep50 tap49 tap50 step
astep51 tap50 tap51 step
astep52 tap51 tap52 step
astep53 tap52 tap53 step
astep54 tap53 tap54 step
astep55 tap54 tap55 step
astep56 tap55 tap56 step
astep57 tap56 tap57 step
astep58 tap57 tap58 step
astep59 tap58 tap59 step
astep60 tap59 tap60 step
astep61 tap60 tap61 step
astep62 tap61 tap62 step
astep63 tap62 tap63 step

* SELECT
aselect0 [tap0 n0 n1 n2 n3 n4 n5] hit0 gate_and
aselect1 [tap1 e0 n1 n2 n3 n4 n5] hit1 gate_and
aselect2 [tap2 n0 e1 n2 n3 n4 n5] hit2 gate_and
aselect3 [tap3 e0 e1 n2 n3 n4 n5] hit3 gate_and
aselect4 [tap4 n0 n1 e2 n3 n4 n5] hit4 gate_and
aselect5 [tap5 e0 n1 e2 n3 n4 n5] hit5 gate_and
aselect6 [tap6 n0 e1 e2 n3 n4 n5] hit6 gate_and
aselect7 [tap7 e0 e1 e2 n3 n4 n5] hit7 gate_and
aselect8 [tap8 n0 n1 n2 e3 n4 n5] hit8 gate_and
aselect9 [tap9 e0 n1 n2 e3 n4 n5] hit9 gate_and
aselect10 [tap10 n0 e1 n2 e3 n4 n5] hit10 gate_and
aselect11 [tap11 e0 e1 n2 e3 n4 n5] hit11 gate_and
aselect12 [tap12 n0 n1 e2 e3 n4 n5] hit12 gate_and
aselect13 [tap13 e0 n1 e2 e3 n4 n5] hit13 gate_and
aselect14 [tap14 n0 e1 e2 e3 n4 n5] hit14 gate_and
aselect15 [tap15 e0 e1 e2 e3 n4 n5] hit15 gate_and
aselect16 [tap16 n0 n1 n2 n3 e4 n5] hit16 gate_and
aselect17 [tap17 e0 n1 n2 n3 e4 n5] hit17 gate_and
aselect18 [tap18 n0 e1 n2 n3 e4 n5] hit18 gate_and
aselect19 [tap19 e0 e1 n2 n3 e4 n5] hit19 gate_and
aselect20 [tap20 n0 n1 e2 n3 e4 n5] hit20 gate_and
aselect21 [tap21 e0 n1 e2 n3 e4 n5] hit21 gate_and
aselect22 [tap22 n0 e1 e2 n3 e4 n5] hit22 gate_and
aselect23 [tap23 e0 e1 e2 n3 e4 n5] hit23 gate_and
aselect24 [tap24 n0 n1 n2 e3 e4 n5] hit24 gate_and
aselect25 [tap25 e0 n1 n2 e3 e4 n5] hit25 gate_and
aselect26 [tap26 n0 e1 n2 e3 e4 n5] hit26 gate_and
aselect27 [tap27 e0 e1 n2 e3 e4 n5] hit27 gate_and
aselect28 [tap28 n0 n1 e2 e3 e4 n5] hit28 gate_and
aselect29 [tap29 e0 n1 e2 e3 e4 n5] hit29 gate_and
aselect30 [tap30 n0 e1 e2 e3 e4 n5] hit30 gate_and
aselect31 [tap31 e0 e1 e2 e3 e4 n5] hit31 gate_and
aselect32 [tap32 n0 n1 n2 n3 n4 e5] hit32 gate_and
aselect33 [tap33 e0 n1 n2 n3 n4 e5] hit33 gate_and
aselect34 [tap34 n0 e1 n2 n3 n4 e5] hit34 gate_and
aselect35 [tap35 e0 e1 n2 n3 n4 e5] hit35 gate_and
aselect36 [tap36 n0 n1 e2 n3 n4 e5] hit36 gate_and
aselect37 [tap37 e0 n1 e2 n3 n4 e5] hit37 gate_and
aselect38 [tap38 n0 e1 e2 n3 n4 e5] hit38 gate_and
aselect39 [tap39 e0 e1 e2 n3 n4 e5] hit39 gate_and
aselect40 [tap40 n0 n1 n2 e3 n4 e5] hit40 gate_and
aselect41 [tap41 e0 n1 n2 e3 n4 e5] hit41 gate_and
aselect42 [tap42 n0 e1 n2 e3 n4 e5] hit42 gate_and
aselect43 [tap43 e0 e1 n2 e3 n4 e5] hit43 gate_and
aselect44 [tap44 n0 n1 e2 e3 n4 e5] hit44 gate_and
aselect45 [tap45 e0 n1 e2 e3 n4 e5] hit45 gate_and
aselect46 [tap46 n0 e1 e2 e3 n4 e5] hit46 gate_and
aselect47 [tap47 e0 e1 e2 e3 n4 e5] hit47 gate_and
aselect48 [tap48 n0 n1 n2 n3 e4 e5] hit48 gate_and
aselect49 [tap49 e0 n1 n2 n3 e4 e5] hit49 gate_and
aselect50 [tap50 n0 e1 n2 n3 e4 e5] hit50 gate_and
aselect51 [tap51 e0 e1 n2 n3 e4 e5] hit51 gate_and
aselect52 [tap52 n0 n1 e2 n3 e4 e5] hit52 gate_and
aselect53 [tap53 e0 n1 e2 n3 e4 e5] hit53 gate_and
aselect54 [tap54 n0 e1 e2 n3 e4 e5] hit54 gate_and
aselect55 [tap55 e0 e1 e2 n3 e4 e5] hit55 gate_and
aselect56 [tap56 n0 n1 n2 e3 e4 e5] hit56 gate_and
aselect57 [tap57 e0 n1 n2 e3 e4 e5] hit57 gate_and
aselect58 [tap58 n0 e1 n2 e3 e4 e5] hit58 gate_and
aselect59 [tap59 e0 e1 n2 e3 e4 e5] hit59 gate_and
aselect60 [tap60 n0 n1 e2 e3 e4 e5] hit60 gate_and
aselect61 [tap61 e0 n1 e2 e3 e4 e5] hit61 gate_and
aselect62 [tap62 n0 e1 e2 e3 e4 e5] hit62 gate_and
aselect63 [tap63 e0 e1 e2 e3 e4 e5] hit63 gate_and
amerge [hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 hit8 hit9 hit10 hit11 hit12 hit13 hit14 hit15
+ hit16 hit17 hit18 hit19 hit20 hit21 hit22 hit23 hit24 hit25 hit26 hit27 hit28 hit29 hit30 hit31
+ hit32 hit33 hit34 hit35 hit36 hit37 hit38 hit39 hit40 hit41 hit42 hit43 hit44 hit45 hit46 hit47
+ hit48 hit49 hit50 hit51 hit52 hit53 hit54 hit55 hit56 hit57 hit58 hit59 hit60 hit61 hit62 hit63] dout gate_or
aoutput [dout] [out] dac
.ends clk_delay
