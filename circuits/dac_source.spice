* DAC current device: one unit of 0.25 uA, steered by dac_switch

* Same as the four diodes in bias_ref. It conducts all the time and is
* steered, because a long device switched at its own source must rebuild
* about 20 fC of channel charge at every turn-on and settles in 40 to 60 ns.
.subckt dac_source m vbn vss
xmi m vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_source
