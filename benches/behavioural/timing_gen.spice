* STAND-IN: timing_gen
.subckt timing_gen phase_k phase_k1 sel_in en rst clk_a clk_b sel_out vdd vss
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=20p fall_delay=20p)
.model gate_and d_and(rise_delay=20p fall_delay=20p)
.model inv d_inverter(rise_delay=20p fall_delay=20p)
.model late_rst d_buffer(rise_delay=100p fall_delay=10p)
.model low d_pulldown(load=0)
cphase_k phase_k vss 5f
cphase_k1 phase_k1 vss 5f
csel_in sel_in vss 3f
ainputs [phase_k phase_k1 sel_in] [dk dk1 dsel] adc
azero zero low

* WINDOW
awindow [dk dk1] den gate_or
aidle den didle inv

* BANK SELECT
aselect dsel dk1 zero zero dsel_out dsel_outb flop
aclk_a [didle dsel_out] dclk_a gate_and
aclk_b [didle dsel_outb] dclk_b gate_and

* TDC RESET
* Delayed on its rising edge only, to keep 80 ps of hold behind the bank clocks.
areset didle drst late_rst

aoutputs [den drst dclk_a dclk_b dsel_out] [en rst clk_a clk_b sel_out] dac
.ends timing_gen
