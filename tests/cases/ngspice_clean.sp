rc step
* ============================================================================
* ngspice_clean.sp    RC step that runs to its end
* ============================================================================

v1 a 0 pulse(0 1 100p 10p)
r1 a b 1k
c1 b 0 100f

.control
tran 10p 1n
meas tran bend find v(b) at=1n
.endc
.end
