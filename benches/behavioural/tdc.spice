* STAND-IN: tdc
* q_k rises once the start lead passes T_k = 4.5 x (35 + 0.42 x (-45 + 15 k)) ps, and holds until rst.
.subckt tdc start stop rst q0 q1 q2 q3 q4 q5 q6 vdd vss
cstart start vss 5f
cstop stop vss 5f
crst rst vss 10f

* LOGIC LEVELS
bclear clear vss v = 0.5*(1+tanh(25*(v(rst,vss)-0.5*v(vdd,vss))))
bstart_high start_high vss v = 0.5*(1+tanh(25*(v(start,vss)-0.5*v(vdd,vss))))
bstop_high stop_high vss v = 0.5*(1+tanh(25*(v(stop,vss)-0.5*v(vdd,vss))))

* RAMPS, 2 V/ns
bramp_start vss ramp_start i = 20u*v(start_high)*(1-v(clear)) - v(clear)*v(ramp_start)*1m
cramp_start ramp_start vss 10f
rbleed_ramp_start ramp_start vss 1g
bramp_stop vss ramp_stop i = 20u*v(stop_high)*(1-v(clear)) - v(clear)*v(ramp_stop)*1m
cramp_stop ramp_stop vss 10f
rbleed_ramp_stop ramp_stop vss 1g

* THRESHOLDS
bq0 q0_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_start)-v(ramp_stop)-2e9*72.45p)/0.01))
bq1 q1_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_start)-v(ramp_stop)-2e9*100.80p)/0.01))
bq2 q2_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_start)-v(ramp_stop)-2e9*129.15p)/0.01))
bq3 q3_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_start)-v(ramp_stop)-2e9*157.50p)/0.01))
bq4 q4_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_start)-v(ramp_stop)-2e9*185.85p)/0.01))
bq5 q5_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_start)-v(ramp_stop)-2e9*214.20p)/0.01))
bq6 q6_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_start)-v(ramp_stop)-2e9*242.55p)/0.01))
rq0 q0_int q0 200
rq1 q1_int q1 200
rq2 q2_int q2 200
rq3 q3_int q3 200
rq4 q4_int q4 200
rq5 q5_int q5 200
rq6 q6_int q6 200
.ends tdc
