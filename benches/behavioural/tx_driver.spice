* STAND-IN: tx_driver
* Non-inverting like the cell, and ideal up to the 500 ohm series resistor, so it draws no supply current.
.subckt tx_driver din en out vdd vss
cdin din vss 5f
cen en vss 2f
bdrive drive vss v = v(vdd,vss)*0.5*(1+tanh(12*(v(din,vss)-0.5*v(vdd,vss))))
rseries drive out 500
cout out vss 55f
.ends tx_driver
