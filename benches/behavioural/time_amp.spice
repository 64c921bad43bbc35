* STAND-IN: time_amp
* Two ramps measure the input lead, and the later output is held back by 3.5 times it, for a gain of 4.5.
.subckt time_amp start_in stop_in en start_out stop_out vdd vss
cstart_in start_in vss 5f
cstop_in stop_in vss 5f
cen en vss 5f

* LOGIC LEVELS
benable enable vss v = 0.5*(1+tanh(25*(v(en,vss)-0.5*v(vdd,vss))))
bstart_high start_high vss v = 0.5*(1+tanh(25*(v(start_in,vss)-0.5*v(vdd,vss))))
bstop_high stop_high vss v = 0.5*(1+tanh(25*(v(stop_in,vss)-0.5*v(vdd,vss))))

* RAMPS, 2 V/ns
bramp_start vss ramp_start i = 20u*v(start_high)*v(enable) - (1-v(enable))*v(ramp_start)*1m
cramp_start ramp_start vss 10f
rbleed_ramp_start ramp_start vss 1g
bramp_stop vss ramp_stop i = 20u*v(stop_high)*v(enable) - (1-v(enable))*v(ramp_stop)*1m
cramp_stop ramp_stop vss 10f
rbleed_ramp_stop ramp_stop vss 1g

* OUTPUTS, 150 ps after the inputs
bstart start_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_start)-0.3-3.5*max(v(ramp_stop)-v(ramp_start),0))/0.01))
bstop stop_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp_stop)-0.3-3.5*max(v(ramp_start)-v(ramp_stop),0))/0.01))
rstart start_int start_out 200
rstop stop_int stop_out 200
.ends time_amp
