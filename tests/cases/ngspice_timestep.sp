zero-delay loop
* ============================================================================
* ngspice_timestep.sp    zero-delay loop that stops mid-transient
* ============================================================================
* The NAND drives its own input without delay: it holds b at 1 while a is
* low and has no solution once a rises at 1 ns.

va a 0 pulse(0 1 1n 10p 10p 5n 10n)
b1 b 0 v = (v(a) > 0.5 && v(b) > 0.5) ? 0 : 1

.control
tran 10p 2n
meas tran bmax max v(b)
.endc
.end
