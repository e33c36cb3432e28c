* ============================================================================
* tap_leak.spice    tap stand-ins with a resistor between the rails
* ============================================================================

* 1.2 V / 12 Mohm = 100 nA at tt
.subckt leak_known VDD VSS
R1 VDD VSS 12meg
.ends leak_known

* 1.2 V / 1.14 Gohm = 1.0526 nA at tt, just past the 1 nA limit
.subckt leak_past_limit VDD VSS
R1 VDD VSS 1.14g
.ends leak_past_limit
