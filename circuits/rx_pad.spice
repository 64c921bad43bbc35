.subckt rx_pad pad vtt vref vdd vss

* TERMINATION
* Heads of a 5.73 um high-po resistor give about 59 of the 100 ohm, so the body is only 0.48 um long. The head share moves with its own corner.
xterm pad vtt vss sky130_fd_pr__res_high_po_5p73 l=0.48

* ESD
* The kit puts a sub-nanohm rs on each diode, an internal node that stalls the
* transient at every pad edge. rs_int=0 drops it, as the kit's own esd variants do.
* 16 to 20 fF each at mid-rail
xesdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=24 rs_int=0
xesdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=30 rs_int=0

* REFERENCE FILTER
* About 1 kohm and 9.7 pF keep the corner near 16 MHz, while the capacitor takes
* the charge that the four VTCs kick back at every conversion. The logic waits
* five time constants (50 ns, five words) after each change of cal.
xrref vtt vref vss sky130_fd_pr__res_high_po_1p41 l=3.1
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=5 m=5

* estimated wire load: die pad metal under the micro-bump and the route to ESD and termination
cwire_pad pad vss 63f

.ends rx_pad
