MERAC tie cells from power-up
* ------------------------------------------------------------------------------
* ties.sp : output levels of merac_tiehi and merac_tielo
* ------------------------------------------------------------------------------
* VDD ramps up from 0 V in 1 ns with every node at rest, and the outputs are
* read 20 ns later into a gate load.

.param load = 5f

bdd  vdd  0  v = {vdd} * min(1, time / 1e-9)
vss  vss  0  0
vpc  pc   0  0
vbp  vbp  0  0
vbn  vbn  0  0
xhi  hi  pc vbp vbn vdd vss merac_tiehi
xlo  lo  pc vbp vbn vdd vss merac_tielo
chi  hi  0  {load}
clo  lo  0  {load}

.tran 1p 21n

.meas tran tiehi_drop_v find par('v(vdd) - v(hi)') at=21n
.meas tran tielo_level_v find v(lo) at=21n

.end
