.subckt vtc_bias vbn vdd vss

* REFERENCE BRANCH
* A kit poly resistor from vdd into a diode-connected nfet. The branch has no zero-current
* state, so it needs no start-up circuit, and its current follows vdd less one Vgs.
xref vdd vbn vss sky130_fd_pr__res_high_po_0p35 l=19 ; sets where calibration lands, so that sf_27C_1v80 keeps range 1 and ss_n40C_1v71 range 2 or less
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DECOUPLING
* holds vbn while the ramp sources move at the start of a conversion
xdecouple vbn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=40 m=40

.ends vtc_bias
