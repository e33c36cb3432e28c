inverter loop
* ============================================================================
* ngspice_gmin.sp    inverter driving its own input, no operating point
* ============================================================================

b1 b 0 v = v(b) > 0.5 ? 0 : 1
.op
.end
