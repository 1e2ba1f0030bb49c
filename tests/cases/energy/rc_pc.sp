MERAC energy reference: series RC on the power clock
* ------------------------------------------------------------------------------
* rc_pc.sp : series RC on a sinusoidal power clock
* ------------------------------------------------------------------------------

* ---- Values ------------------------------------------------------------------
.param res  = 1.59e3
.param cap  = 100e-15
.param freq = 100e6
.param amp  = 0.6

* ---- Circuit -----------------------------------------------------------------
* PC swings 0 V to 1.2 V and starts at its trough (phase -90 degrees).
vpc  pc  0  sin(0.6 {amp} {freq} 0 0 -90)
r1   pc  x  {res}
c1   x   0  {cap}

* ---- Run ---------------------------------------------------------------------
.control
tran 5p 50n 0 5p
wrdata rc_pc.dat v(pc) i(vpc)
.endc

.end
