* STAND-IN: quad_divider
.subckt quad_divider clk rst p0 p1 p2 p3 vdd vss
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model low d_pulldown(load=0)
cclk clk vss 10f
crst rst vss 5f
ainputs [clk rst] [dclk drst] adc
azero zero low
aclkb dclk dclkb inv
ap0b dp0 dp0b inv

* MASTER ON RISING, SLAVE ON FALLING
amaster dp0b dclk zero drst dp0 dp2 flop
aslave dp0 dclkb zero drst dp1 dp3 flop

aoutputs [dp0 dp1 dp2 dp3] [p0 p1 p2 p3] dac
.ends quad_divider
