* STAND-IN: clk_rx_buffer
.subckt clk_rx_buffer in out vdd vss
cin in vss 10f

* SELF BIAS
bcopy copy vss v = v(in,vss)
rbias copy bias 100k
cbias bias vss 0.2p

* GAIN AND EDGE
bgain gain vss v = v(vdd,vss)*0.5*(1+tanh(20*(v(in)-v(bias))))
redge gain out 1k
cedge out vss 20f
.ends clk_rx_buffer
