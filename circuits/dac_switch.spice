* DAC steering switch: complementary cascodes switched at their sources, one finger per unit

* One finger per unit. A group of units that always switch together (DAC1's
* eight, DAC2's three) shares one switch of that many fingers on its units'
* joined current devices: each finger keeps the unit's width, so the switch
* carries the repeated unit switches' currents at one device evaluation a time
* point, and every current device stays a unit with its own mismatch. The kit
* scales a device's corner threshold shift by its total width, so at ss and ff
* a finger's V_t sits up to 40 mV nearer typical than a lone unit's; the
* current is set by the current devices, and the dac bench holds each group to
* its units.
.subckt dac_switch vdd vss out_p out_n bit bit_b m vcas fingers=1

* P PATH, ON WHEN BIT = 1
xmsp sp bit m vss sky130_fd_pr__nfet_01v8 w={0.42*fingers} l=0.15 nf={fingers}
+ ad={0.122*fingers} as={0.122*fingers} pd={1.42*fingers} ps={1.42*fingers}
* Small cascode: little charge on sp.
xmcp out_p vcas sp vss sky130_fd_pr__nfet_01v8 w={0.42*fingers} l=1 nf={fingers}
+ ad={0.122*fingers} as={0.122*fingers} pd={1.42*fingers} ps={1.42*fingers}
* Off: a PMOS on the path's own bit shorts sp to the output, so the off cascode
* carries nothing at any output voltage and sp settles within the DAC's edge.
* A pull-up to vdd here fed a low output through the cascode, and an NMOS short
* on bit_b barely closes above mid-rail at 1.62 V.
xmbp out_p bit sp vdd sky130_fd_pr__pfet_01v8 w={0.42*fingers} l=0.15 nf={fingers}
+ ad={0.122*fingers} as={0.122*fingers} pd={1.42*fingers} ps={1.42*fingers}

* N PATH, ON WHEN BIT = 0
xmsn sn bit_b m vss sky130_fd_pr__nfet_01v8 w={0.42*fingers} l=0.15 nf={fingers}
+ ad={0.122*fingers} as={0.122*fingers} pd={1.42*fingers} ps={1.42*fingers}
xmcn out_n vcas sn vss sky130_fd_pr__nfet_01v8 w={0.42*fingers} l=1 nf={fingers}
+ ad={0.122*fingers} as={0.122*fingers} pd={1.42*fingers} ps={1.42*fingers}
xmbn out_n bit_b sn vdd sky130_fd_pr__pfet_01v8 w={0.42*fingers} l=0.15 nf={fingers}
+ ad={0.122*fingers} as={0.122*fingers} pd={1.42*fingers} ps={1.42*fingers}

.ends dac_switch
