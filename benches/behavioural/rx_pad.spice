* STAND-IN: rx_pad
.subckt rx_pad pad vtt vref vdd vss
rterm pad vtt 100
cpad pad vss 100f
rfilter vtt vref 20k
cfilter vref vss 1p
.ends rx_pad
