* STAND-IN: vtc
* Hold and ramp as B-sources: start fires 200 ps after clk rises and stop L later, with
* L = 35 ps + 0.42 ps/mV x (vin - vref), 1.05 ps a trim code above 16 and 50 ps a level shift.
.subckt vtc vin vref clk cal trim0 trim1 trim2 trim3 trim4 range0 range1 lvl_up lvl_dn start stop vdd vss
cvin vin vss 20f
cvref vref vss 20f
cclk clk vss 10f

* LOGIC LEVELS
bhold hold vss v = 0.5*(1+tanh(25*(v(clk,vss)-0.5*v(vdd,vss))))
bcal calx vss v = 0.5*(1+tanh(25*(v(cal,vss)-0.5*v(vdd,vss))))
bcode code vss v = 0.5*(1+tanh(25*(v(trim0,vss)-0.5*v(vdd,vss))))
+ + (1+tanh(25*(v(trim1,vss)-0.5*v(vdd,vss))))
+ + 2*(1+tanh(25*(v(trim2,vss)-0.5*v(vdd,vss))))
+ + 4*(1+tanh(25*(v(trim3,vss)-0.5*v(vdd,vss))))
+ + 8*(1+tanh(25*(v(trim4,vss)-0.5*v(vdd,vss))))
bshift shift vss v = 0.5*(tanh(25*(v(lvl_dn,vss)-0.5*v(vdd,vss)))-tanh(25*(v(lvl_up,vss)-0.5*v(vdd,vss))))

* TRACK AND HOLD
bselect selected vss v = v(vin)*(1-v(calx)) + v(vref)*v(calx)
bheld_in vss held_in i = (v(selected)-v(held_in))*(1-v(hold))*1m
cheld_in held_in vss 10f
rbleed_held_in held_in vss 1g
btrack track_in vss v = v(vdd,vss)*(1-v(hold))*(1-v(calx))  ; as the transistor VTC's track-switch gate
bheld_ref vss held_ref i = (v(vref)-v(held_ref))*(1-v(hold))*1m
cheld_ref held_ref vss 10f
rbleed_held_ref held_ref vss 1g

* RAMP, 2 V/ns
bramp vss ramp i = 20u*v(hold) - (1-v(hold))*v(ramp)*1m
cramp ramp vss 10f
rbleed_ramp ramp vss 1g
blead lead vss v = 35p + 0.42n*(v(held_in)-v(held_ref)) + 1.05p*(v(code)-16) + 50p*v(shift)

bstart start_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp)-0.4)/0.01))
bstop stop_int vss v = v(vdd,vss)*0.5*(1+tanh((v(ramp)-0.4-2e9*v(lead))/0.01))
rstart start_int start 200
rstop stop_int stop 200
.ends vtc
