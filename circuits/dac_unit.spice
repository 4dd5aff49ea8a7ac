* DAC unit: complementary 0.25 uA cascoded sink, each cascode switched at its source

* Built from dac_source and dac_switch, which the including deck brings in beside this file.

.subckt dac_unit vdd vss out_p out_n bit bit_b vbn vcas
xsource m vbn vss dac_source
xswitch vdd vss out_p out_n bit bit_b m vcas dac_switch fingers=1
.ends dac_unit
