pads testbench: tx_driver through a line stand-in into rx_pad

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0
* vtt rail seen through 5 ohm of regulator output and grid
vttsrc vtts 0 {vdd/2}
rtt vtts vtt 5

* DATA
* 1010 at 5 ns per bit for the swing, then PRBS-7 at 625 ps per bit for the reference ripple
vdata dsrc 0 pwl(
+ 0n 0 5n 0 5.04n {vdd} 10n {vdd} 10.04n 0 15n 0 15.04n {vdd} 20n {vdd} 20.04n 0 25n 0 25.04n {vdd} 
+ 30n {vdd} 30.04n 0 35n 0 35.04n {vdd} 40n {vdd} 40.04n 0 43.75n 0 43.79n {vdd} 44.375n {vdd} 
+ 44.415n 0 47.5n 0 47.54n {vdd} 48.75n {vdd} 48.79n 0 51.25n 0 51.29n {vdd} 51.875n {vdd} 51.915n 0 
+ 52.5n 0 52.54n {vdd} 53.125n {vdd} 53.165n 0 55n 0 55.04n {vdd} 57.5n {vdd} 57.54n 0 58.75n 0 
+ 58.79n {vdd} 59.375n {vdd} 59.415n 0 61.25n 0 61.29n {vdd} 61.875n {vdd} 61.915n 0 62.5n 0 
+ 62.54n {vdd} 63.75n {vdd} 63.79n 0 65n 0 65.04n {vdd} 66.875n {vdd} 66.915n 0 67.5n 0 67.54n {vdd} 
+ 68.125n {vdd} 68.165n 0 68.75n 0 68.79n {vdd} 69.375n {vdd} 69.415n 0 70.625n 0 70.665n {vdd} 
+ 73.75n {vdd} 73.79n 0 74.375n 0 74.415n {vdd} 75n {vdd} 75.04n 0 77.5n 0 77.54n {vdd} 
+ 79.375n {vdd} 79.415n 0 
+ )
rdata dsrc din 100
ren vdd en 1k

* DRIVER, BUMPS AND LINE
xtx din en near vdd vss tx_driver
cbumpn near 0 50f
* lumped pi for the 4 mm victim line (23.6 ohm, 0.52 pF); the coupled ladder is run in the lane
clinen near 0 260f
rline near pad 23.6
clinef pad 0 260f
cbumpf pad 0 50f

* RECEIVER PAD AND ITS LOADS
xrx pad vtt vref vdd vss rx_pad
* four VTC track inputs on the pad and four on the reference
cvin pad 0 20f
cvref vref 0 20f

* TERMINATION PROBE
vtt2 vtt2 0 {vdd/2}
vprobe pad2 0 {vdd/2+0.15}
xrx2 pad2 vtt2 vref2 vdd vss rx_pad

* DRIVER PROBES
vout4 out4 0 {vdd/2}
xtx4 vdd vdd out4 vdd vss tx_driver
vout6 out6 0 {vdd/2}
xtx6 vss vdd out6 vdd vss tx_driver
vac5 out5 0 dc {vdd/2} ac 1
xtx5 vss vdd out5 vdd vss tx_driver

* PAD CAPACITANCE PROBE
vac pad3 0 dc {vdd/2} ac 1
xrx3 pad3 vtt2 vref3 vdd vss rx_pad

.control
op
let termination = 0.15 / abs(i(vprobe))
echo "termination_ohm = $&termination"
let driver_up = (vdd / 2) / abs(i(vout4))
let driver_down = (vdd / 2) / abs(i(vout6))
echo "driver_up_ohm = $&driver_up"
echo "driver_down_ohm = $&driver_down"

ac lin 1 100meg 100meg
let pad_cap = abs(imag(i(vac))) / (2 * pi * 100e6) * 1e15
echo "pad_capacitance_ff = $&pad_cap"
let driver_cap = abs(imag(i(vac5))) / (2 * pi * 100e6) * 1e15
echo "driver_pad_capacitance_ff = $&driver_cap"

tran 5p 80n
meas tran pad_high max v(pad) from=20n to=40n
meas tran pad_low min v(pad) from=20n to=40n
meas tran vref_high max v(vref) from=42n to=80n
meas tran vref_low min v(vref) from=42n to=80n
meas tran pad_mid avg v(pad) from=20n to=40n
let swing = (pad_high - pad_low) * 1000
let ripple = (vref_high - vref_low) * 1000
let offset = (pad_mid - vref_high / 2 - vref_low / 2) * 1000
echo "swing_mv = $&swing"
echo "vref_ripple_mv = $&ripple"
echo "pad_offset_mv = $&offset"
.endc
.end
