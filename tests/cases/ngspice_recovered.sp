capacitor-only node
* ============================================================================
* ngspice_recovered.sp    floating node whose operating point ngspice recovers
* ============================================================================
* Node c is reached through capacitors alone, so the DC matrix is singular;
* the transient op still ends with a value for it.

v1 a 0 1
r1 a b 1k
c1 b c 1p
c2 c 0 1p

.control
op
let vc = v(c)
print vc
.endc
.end
