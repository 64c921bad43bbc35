* STAND-IN: pingpong_latch
.subckt pingpong_latch d0 d1 d2 d3 d4 d5 d6 clk_a clk_b a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 vdd vss
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=60p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model low d_pulldown(load=0)
ainputs [d0 d1 d2 d3 d4 d5 d6 clk_a clk_b] [e0 e1 e2 e3 e4 e5 e6 eclk_a eclk_b] adc
azero zero low

* BANK A
aa0 e0 eclk_a zero zero ea0 na0 flop
aa1 e1 eclk_a zero zero ea1 na1 flop
aa2 e2 eclk_a zero zero ea2 na2 flop
aa3 e3 eclk_a zero zero ea3 na3 flop
aa4 e4 eclk_a zero zero ea4 na4 flop
aa5 e5 eclk_a zero zero ea5 na5 flop
aa6 e6 eclk_a zero zero ea6 na6 flop

* BANK B
ab0 e0 eclk_b zero zero eb0 nb0 flop
ab1 e1 eclk_b zero zero eb1 nb1 flop
ab2 e2 eclk_b zero zero eb2 nb2 flop
ab3 e3 eclk_b zero zero eb3 nb3 flop
ab4 e4 eclk_b zero zero eb4 nb4 flop
ab5 e5 eclk_b zero zero eb5 nb5 flop
ab6 e6 eclk_b zero zero eb6 nb6 flop

cd0 d0 vss 2f
cd1 d1 vss 2f
cd2 d2 vss 2f
cd3 d3 vss 2f
cd4 d4 vss 2f
cd5 d5 vss 2f
cd6 d6 vss 2f
cclk_a clk_a vss 8f
cclk_b clk_b vss 8f
aoutputs [ea0 ea1 ea2 ea3 ea4 ea5 ea6 eb0 eb1 eb2 eb3 eb4 eb5 eb6]
+ [a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6] dac
.ends pingpong_latch
