MERAC static cells beside the kit's cells of the same drive
* ------------------------------------------------------------------------------
* compare.sp : input capacitance and delay against sg13g2_stdcell
* ------------------------------------------------------------------------------
* Each cell and its kit counterpart are driven by one ramp through their own
* sources. Input capacitance is the charge drawn over a rise and a fall
* divided by twice the swing, and delay the mean of the two 50% delays.

.param load = 10f
.param ramp = 50e-12

vdd   vdd   0  {vdd}
vss   vss   0  0
vpc   pc    0  0
vbp   vbp   0  0
vbn   vbn   0  0
vedge edge  0  pwl(0 0 0.5n 0 {0.5e-9 + ramp} 1 2.5n 1 {2.5e-9 + ramp} 0)

* inv_1
bminv_1 aminv_1_src 0  v = {vdd} * v(edge)
vminv_1 aminv_1 aminv_1_src 0
xminv_1 aminv_1 yminv_1 pc vbp vbn vdd vss merac_inv_1
cminv_1 yminv_1 0 {load}
bkinv_1 akinv_1_src 0  v = {vdd} * v(edge)
vkinv_1 akinv_1 akinv_1_src 0
xkinv_1 ykinv_1 akinv_1 vdd vss sg13g2_inv_1
ckinv_1 ykinv_1 0 {load}

* inv_2
bminv_2 aminv_2_src 0  v = {vdd} * v(edge)
vminv_2 aminv_2 aminv_2_src 0
xminv_2 aminv_2 yminv_2 pc vbp vbn vdd vss merac_inv_2
cminv_2 yminv_2 0 {load}
bkinv_2 akinv_2_src 0  v = {vdd} * v(edge)
vkinv_2 akinv_2 akinv_2_src 0
xkinv_2 ykinv_2 akinv_2 vdd vss sg13g2_inv_2
ckinv_2 ykinv_2 0 {load}

* buf_1
bmbuf_1 ambuf_1_src 0  v = {vdd} * v(edge)
vmbuf_1 ambuf_1 ambuf_1_src 0
xmbuf_1 ambuf_1 xmbuf_1 pc vbp vbn vdd vss merac_buf_1
cmbuf_1 xmbuf_1 0 {load}
bkbuf_1 akbuf_1_src 0  v = {vdd} * v(edge)
vkbuf_1 akbuf_1 akbuf_1_src 0
xkbuf_1 xkbuf_1 akbuf_1 vdd vss sg13g2_buf_1
ckbuf_1 xkbuf_1 0 {load}

* buf_4
bmbuf_4 ambuf_4_src 0  v = {vdd} * v(edge)
vmbuf_4 ambuf_4 ambuf_4_src 0
xmbuf_4 ambuf_4 xmbuf_4 pc vbp vbn vdd vss merac_buf_4
cmbuf_4 xmbuf_4 0 {load}
bkbuf_4 akbuf_4_src 0  v = {vdd} * v(edge)
vkbuf_4 akbuf_4 akbuf_4_src 0
xkbuf_4 xkbuf_4 akbuf_4 vdd vss sg13g2_buf_4
ckbuf_4 xkbuf_4 0 {load}

.tran 1p 4.5n

* inv_1
.meas tran qminv_1r integ i(vminv_1) from=0.4n to=2.4n
.meas tran qminv_1f integ i(vminv_1) from=2.4n to=4.4n
.meas tran tminv_1r trig v(aminv_1) val={vdd / 2} rise=1 targ v(yminv_1) val={vdd / 2} fall=1
.meas tran tminv_1f trig v(aminv_1) val={vdd / 2} fall=1 targ v(yminv_1) val={vdd / 2} rise=1
.meas tran qkinv_1r integ i(vkinv_1) from=0.4n to=2.4n
.meas tran qkinv_1f integ i(vkinv_1) from=2.4n to=4.4n
.meas tran tkinv_1r trig v(akinv_1) val={vdd / 2} rise=1 targ v(ykinv_1) val={vdd / 2} fall=1
.meas tran tkinv_1f trig v(akinv_1) val={vdd / 2} fall=1 targ v(ykinv_1) val={vdd / 2} rise=1
.meas tran inv_1_cin_ff param='(qminv_1f - qminv_1r) / (2 * vdd) * 1e15'
.meas tran kit_inv_1_cin_ff param='(qkinv_1f - qkinv_1r) / (2 * vdd) * 1e15'
.meas tran inv_1_delay_ps param='(tminv_1r + tminv_1f) / 2 * 1e12'
.meas tran kit_inv_1_delay_ps param='(tkinv_1r + tkinv_1f) / 2 * 1e12'
.meas tran inv_1_cin_ratio param='inv_1_cin_ff / kit_inv_1_cin_ff'
.meas tran inv_1_delay_ratio param='inv_1_delay_ps / kit_inv_1_delay_ps'

* inv_2
.meas tran qminv_2r integ i(vminv_2) from=0.4n to=2.4n
.meas tran qminv_2f integ i(vminv_2) from=2.4n to=4.4n
.meas tran tminv_2r trig v(aminv_2) val={vdd / 2} rise=1 targ v(yminv_2) val={vdd / 2} fall=1
.meas tran tminv_2f trig v(aminv_2) val={vdd / 2} fall=1 targ v(yminv_2) val={vdd / 2} rise=1
.meas tran qkinv_2r integ i(vkinv_2) from=0.4n to=2.4n
.meas tran qkinv_2f integ i(vkinv_2) from=2.4n to=4.4n
.meas tran tkinv_2r trig v(akinv_2) val={vdd / 2} rise=1 targ v(ykinv_2) val={vdd / 2} fall=1
.meas tran tkinv_2f trig v(akinv_2) val={vdd / 2} fall=1 targ v(ykinv_2) val={vdd / 2} rise=1
.meas tran inv_2_cin_ff param='(qminv_2f - qminv_2r) / (2 * vdd) * 1e15'
.meas tran kit_inv_2_cin_ff param='(qkinv_2f - qkinv_2r) / (2 * vdd) * 1e15'
.meas tran inv_2_delay_ps param='(tminv_2r + tminv_2f) / 2 * 1e12'
.meas tran kit_inv_2_delay_ps param='(tkinv_2r + tkinv_2f) / 2 * 1e12'
.meas tran inv_2_cin_ratio param='inv_2_cin_ff / kit_inv_2_cin_ff'
.meas tran inv_2_delay_ratio param='inv_2_delay_ps / kit_inv_2_delay_ps'

* buf_1
.meas tran qmbuf_1r integ i(vmbuf_1) from=0.4n to=2.4n
.meas tran qmbuf_1f integ i(vmbuf_1) from=2.4n to=4.4n
.meas tran tmbuf_1r trig v(ambuf_1) val={vdd / 2} rise=1 targ v(xmbuf_1) val={vdd / 2} rise=1
.meas tran tmbuf_1f trig v(ambuf_1) val={vdd / 2} fall=1 targ v(xmbuf_1) val={vdd / 2} fall=1
.meas tran qkbuf_1r integ i(vkbuf_1) from=0.4n to=2.4n
.meas tran qkbuf_1f integ i(vkbuf_1) from=2.4n to=4.4n
.meas tran tkbuf_1r trig v(akbuf_1) val={vdd / 2} rise=1 targ v(xkbuf_1) val={vdd / 2} rise=1
.meas tran tkbuf_1f trig v(akbuf_1) val={vdd / 2} fall=1 targ v(xkbuf_1) val={vdd / 2} fall=1
.meas tran buf_1_cin_ff param='(qmbuf_1f - qmbuf_1r) / (2 * vdd) * 1e15'
.meas tran kit_buf_1_cin_ff param='(qkbuf_1f - qkbuf_1r) / (2 * vdd) * 1e15'
.meas tran buf_1_delay_ps param='(tmbuf_1r + tmbuf_1f) / 2 * 1e12'
.meas tran kit_buf_1_delay_ps param='(tkbuf_1r + tkbuf_1f) / 2 * 1e12'
.meas tran buf_1_cin_ratio param='buf_1_cin_ff / kit_buf_1_cin_ff'
.meas tran buf_1_delay_ratio param='buf_1_delay_ps / kit_buf_1_delay_ps'

* buf_4
.meas tran qmbuf_4r integ i(vmbuf_4) from=0.4n to=2.4n
.meas tran qmbuf_4f integ i(vmbuf_4) from=2.4n to=4.4n
.meas tran tmbuf_4r trig v(ambuf_4) val={vdd / 2} rise=1 targ v(xmbuf_4) val={vdd / 2} rise=1
.meas tran tmbuf_4f trig v(ambuf_4) val={vdd / 2} fall=1 targ v(xmbuf_4) val={vdd / 2} fall=1
.meas tran qkbuf_4r integ i(vkbuf_4) from=0.4n to=2.4n
.meas tran qkbuf_4f integ i(vkbuf_4) from=2.4n to=4.4n
.meas tran tkbuf_4r trig v(akbuf_4) val={vdd / 2} rise=1 targ v(xkbuf_4) val={vdd / 2} rise=1
.meas tran tkbuf_4f trig v(akbuf_4) val={vdd / 2} fall=1 targ v(xkbuf_4) val={vdd / 2} fall=1
.meas tran buf_4_cin_ff param='(qmbuf_4f - qmbuf_4r) / (2 * vdd) * 1e15'
.meas tran kit_buf_4_cin_ff param='(qkbuf_4f - qkbuf_4r) / (2 * vdd) * 1e15'
.meas tran buf_4_delay_ps param='(tmbuf_4r + tmbuf_4f) / 2 * 1e12'
.meas tran kit_buf_4_delay_ps param='(tkbuf_4r + tkbuf_4f) / 2 * 1e12'
.meas tran buf_4_cin_ratio param='buf_4_cin_ff / kit_buf_4_cin_ff'
.meas tran buf_4_delay_ratio param='buf_4_delay_ps / kit_buf_4_delay_ps'

* Input capacitance of sg13g2_inv_1 in the kit's typical Liberty, in fF
.meas tran kit_inv_1_liberty_ratio param='kit_inv_1_cin_ff / 2.86745'

.end
