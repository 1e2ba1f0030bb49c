MERAC current source of scal_inv_n at its bias point
* ------------------------------------------------------------------------------
* scal_inv_n.sp : current-source current of the N gate inverter
* ------------------------------------------------------------------------------
* PC, A and Y at VDD hold the switch and function device on and the source in
* saturation, so the VSS current is that of MN7 at VBN = 0.70 V.

.param vbias = 0.70

vdd  vdd  0  {vdd}
vss  vss  0  0
vpc  pc   0  {vdd}
vbp  vbp  0  {vdd}
vbn  vbn  0  {vbias}
va   a    0  {vdd}
van  a_n  0  0
vy   y    0  {vdd}
vyn  y_n  0  {vdd}
xdut a a_n y y_n pc vbp vbn vdd vss scal_inv_n

.control
op
let source_current_ua = i(vss) * 1e6
print source_current_ua
.endc

.end
