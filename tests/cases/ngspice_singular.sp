parallel sources
* ============================================================================
* ngspice_singular.sp    two voltage sources across one node
* ============================================================================

v1 a 0 1
v2 a 0 2
.op
.end
