* STAND-IN: reference_divider
.subckt reference_divider in out vdd vss
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=60p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model low d_pulldown(load=0)
cin in vss 1f
ainput [in] [din] adc
azero zero low

* DIVIDE BY EIGHT
ainvert din dck inv
af1 q1b dck zero zero q1 q1b flop
af2 q2b q1b zero zero q2 q2b flop
af3 q3b q2b zero zero q3 q3b flop

aoutput [q3] [out] dac
.ends reference_divider
