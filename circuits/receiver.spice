* RECEIVER
* The data pad and vref run along all four sub-lanes, about 150 um of metal 2 and 3.
.subckt receiver pad_data pad_clk vtt vdd vss rst
+ trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4
+ trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4
+ range_0_0 range_0_1 range_1_0 range_1_1 range_2_0 range_2_1 range_3_0 range_3_1
+ delay_0 delay_1 delay_2 delay_3 delay_4 delay_5 lvl_up lvl_dn cal
+ a_0_0 a_0_1 a_0_2 a_0_3 a_0_4 a_0_5 a_0_6 a_1_0 a_1_1 a_1_2 a_1_3 a_1_4 a_1_5 a_1_6
+ a_2_0 a_2_1 a_2_2 a_2_3 a_2_4 a_2_5 a_2_6 a_3_0 a_3_1 a_3_2 a_3_3 a_3_4 a_3_5 a_3_6
+ b_0_0 b_0_1 b_0_2 b_0_3 b_0_4 b_0_5 b_0_6 b_1_0 b_1_1 b_1_2 b_1_3 b_1_4 b_1_5 b_1_6
+ b_2_0 b_2_1 b_2_2 b_2_3 b_2_4 b_2_5 b_2_6 b_3_0 b_3_1 b_3_2 b_3_3 b_3_4 b_3_5 b_3_6
+ clk200 clk100 clk_reference

* PADS
xpad_data pad_data vtt vref vdd vss rx_pad
xpad_clk pad_clk vtt vref_clk vdd vss rx_pad

* CLOCK PATH
xclk_buffer pad_clk clk_buffered vdd vss clk_rx_buffer
xclk_delay clk_buffered delay_0 delay_1 delay_2 delay_3 delay_4 delay_5 clk_delayed vdd vss clk_delay
xquad clk_delayed rst p0 p1 p2 p3 vdd vss quad_divider
xword p0 rst clk200 clk100 vdd vss word_divider
* The logic's watchdog clock is taken ahead of clk_delay, so no delay code can stop it.
xreference clk_buffered clk_reference vdd vss reference_divider

* SUB-LANES
xsub0 pad_data vref p0 p1 clk200 cal trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 range_0_0 range_0_1 lvl_up lvl_dn
+ a_0_0 a_0_1 a_0_2 a_0_3 a_0_4 a_0_5 a_0_6 b_0_0 b_0_1 b_0_2 b_0_3 b_0_4 b_0_5 b_0_6 sel_0 vdd vss sublane
xsub1 pad_data vref p1 p2 sel_0 cal trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 range_1_0 range_1_1 lvl_up lvl_dn
+ a_1_0 a_1_1 a_1_2 a_1_3 a_1_4 a_1_5 a_1_6 b_1_0 b_1_1 b_1_2 b_1_3 b_1_4 b_1_5 b_1_6 sel_1 vdd vss sublane
xsub2 pad_data vref p2 p3 sel_1 cal trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 range_2_0 range_2_1 lvl_up lvl_dn
+ a_2_0 a_2_1 a_2_2 a_2_3 a_2_4 a_2_5 a_2_6 b_2_0 b_2_1 b_2_2 b_2_3 b_2_4 b_2_5 b_2_6 sel_2 vdd vss sublane
xsub3 pad_data vref p3 p0 sel_2 cal trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 range_3_0 range_3_1 lvl_up lvl_dn
+ a_3_0 a_3_1 a_3_2 a_3_3 a_3_4 a_3_5 a_3_6 b_3_0 b_3_1 b_3_2 b_3_3 b_3_4 b_3_5 b_3_6 sel_3 vdd vss sublane

* WIRE LOADS
* estimated wire load on each net below
cwire_pad_data pad_data vss 30f
cwire_vref vref vss 30f
cwire_vref_clk vref_clk vss 2f
cwire_clk_buffered clk_buffered vss 5f
cwire_clk_delayed clk_delayed vss 8f
cwire_p0 p0 vss 20f
cwire_p1 p1 vss 20f
cwire_p2 p2 vss 20f
cwire_p3 p3 vss 20f
cwire_clk200 clk200 vss 10f
cwire_clk100 clk100 vss 5f
cwire_clk_reference clk_reference vss 5f
.ends receiver
