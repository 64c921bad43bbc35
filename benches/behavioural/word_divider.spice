* STAND-IN: word_divider
.subckt word_divider p0 rst clk200 clk100 vdd vss
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=60p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model low d_pulldown(load=0)
cp0 p0 vss 10f
crst rst vss 5f
ainputs [p0 rst] [dp0 drst] adc
azero zero low

* COUNTER
* clk100 toggles only while clk200 is low, so that both rise on the same edge of p0.
atoggle d200 d200b inv
anext [d100 d200b] n100 xor
af200 d200b dp0 zero drst d200 q200b flop
af100 n100 dp0 zero drst d100 q100b flop

aoutputs [d200 d100] [clk200 clk100] dac
.ends word_divider
