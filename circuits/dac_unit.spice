* DAC unit: complementary 0.25 uA cascoded sink, each cascode switched at its source

.subckt dac_unit vdd vss out_p out_n bit bit_b vbn vcas

* CURRENT DEVICE
* Same as the four diodes in bias_ref. It conducts all the time and is
* steered, because a long device switched at its own source must rebuild
* about 20 fC of channel charge at every turn-on and settles in 40 to 60 ns.
xmi m vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P PATH, ON WHEN BIT = 1
xmsp sp bit m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Small cascode: little charge on sp, and less reverse leakage when off.
xmcp out_p vcas sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Off: the cascode's source is pulled above the output, so the cascode is
* cut off at once instead of creeping to cut-off with a subthreshold tail.
xmup vdd bit_b sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* N PATH, ON WHEN BIT = 0
xmsn sn bit_b m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcn out_n vcas sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmun vdd bit sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dac_unit
