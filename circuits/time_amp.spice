* FALLING STAGE
* 1X runs alone in slow mode. Its 0.3 um channel gives 0.7 (nfet) and 0.55
* (pfet) of the minimum-channel current (model/tables/nfet_01v8.csv and
* pfet_01v8.csv, VGS 1.8 V, between the 0.25 and 0.5 um rows), which makes up
* for the stacked switch in the 4X branch and puts the speed ratio near 4.5.
.subckt time_amp_fall in out fast en vdd vss
XMn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NX branch with its switch on the rail side. The mid node dumps its charge
* into the output once in slow mode, equally in every stage, so the slow speed
* stays uniform; a switch at the output made the fast mode 40 % slower.
XMnx out in mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMns mid fast vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* reset high
XMpr out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends time_amp_fall

* FIRST FALLING STAGE
* The VTC may hold start_in high until just before the next window opens (about 60 ps before
* it at ss and -40 C), and while it does, both pull-downs fight the reset. The 2.5 um pull-up
* holds the node above 1.1 V through that fight, so the mode driver stays in fast mode, and
* restores vdd within about 250 ps of start_in falling. enl releases it two gates after en,
* which at ss is still some 300 ps before the first start edge can arrive. Nothing sits in
* series with the pull-downs, because a foot there slowed the fast mode and moved the chain's
* zero at ff.
.subckt time_amp_first in out fast enl vdd vss
XMn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnx out in mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMns mid fast vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpr out enl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends time_amp_first

* RISING STAGE
.subckt time_amp_rise in out slow enb vdd vss
XMp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpx out in mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMps mid slow vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* reset low
XMnr out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends time_amp_rise

* MODE DRIVER
* start1 -> slow through a pass gate and one inverter, start1 -> fast through
* two inverters. The pass gate width sets the skew between slow and fast;
* 0.7 um puts both crossings within 3 ps at tt. Every ps of skew moves the
* output by about 1.5 ps, depending on where the edges sit, so keep it matched.
.subckt time_amp_mode trigger slow fast vdd vss
XMna fasta trigger vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpa fasta trigger vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnb fast fasta vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb fast fasta vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMng trigger vdd slowa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMpg trigger vss slowa vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMnc slow slowa vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMpc slow slowa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends time_amp_mode

.subckt time_amp start_in stop_in en start_out stop_out vdd vss

* RESET
XMne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* enl releases the first stages two gates after en
XMnl enl enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpl enl enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* START LINE
Xs1 start_in start1 fast enl vdd vss time_amp_first
Xs2 start1 start2 slow enb vdd vss time_amp_rise
Xs3 start2 start3 fast en vdd vss time_amp_fall
Xs4 start3 start4 slow enb vdd vss time_amp_rise
Xs5 start4 start5 fast en vdd vss time_amp_fall
XMnso start_out start5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpso start_out start5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* STOP LINE
Xt1 stop_in stop1 fast enl vdd vss time_amp_first
Xt2 stop1 stop2 slow enb vdd vss time_amp_rise
Xt3 stop2 stop3 fast en vdd vss time_amp_fall
Xt4 stop3 stop4 slow enb vdd vss time_amp_rise
Xt5 stop4 stop5 fast en vdd vss time_amp_fall
XMnto stop_out stop5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpto stop_out stop5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* MODE
* The start edge alone sets the switch time, about 110 ps after start_in at tt.
* Stop must have entered its line by then, which bounds the linear range.
Xmode start1 slow fast vdd vss time_amp_mode
* same load on stop1 so that both first stages match
Xmodedummy stop1 slowdummy fastdummy vdd vss time_amp_mode

* WIRES
* estimated wire load
Cwire_start1 start1 vss 1f
Cwire_start2 start2 vss 1f
Cwire_start3 start3 vss 1f
Cwire_start4 start4 vss 1f
Cwire_start5 start5 vss 1f
Cwire_stop1 stop1 vss 1f
Cwire_stop2 stop2 vss 1f
Cwire_stop3 stop3 vss 1f
Cwire_stop4 stop4 vss 1f
Cwire_stop5 stop5 vss 1f
* estimated wire load, each mode net spans both lines
Cwire_slow slow vss 4f
Cwire_fast fast vss 4f
* estimated wire load, enl reaches both first stages
Cwire_enl enl vss 3f
.ends time_amp
