MERAC filler and tap loads on the Metal2 tracks
* ------------------------------------------------------------------------------
* spacers.sp : PC, VBP and VBN capacitance per um of row
* ------------------------------------------------------------------------------
* PC, VBP and VBN of each cell ramp from 0 V to VDD one after another, each
* through its own source, with VDD and VSS held. A track's capacitance is the
* charge of its ramp over the swing, per um of cell width.

.param site = 0.48

vdd   vdd  0  {vdd}
vss   vss  0  0
vedpc epc  0  pwl(0 0 1n 0 1.1n 1)
vedbp ebp  0  pwl(0 0 3n 0 3.1n 1)
vedbn ebn  0  pwl(0 0 5n 0 5.1n 1)

* merac_fill_1
bpc_fill_1 pc_fill_1_src 0  v = {vdd} * v(epc)
vpc_fill_1 pc_fill_1 pc_fill_1_src 0
bvbp_fill_1 vbp_fill_1_src 0  v = {vdd} * v(ebp)
vvbp_fill_1 vbp_fill_1 vbp_fill_1_src 0
bvbn_fill_1 vbn_fill_1_src 0  v = {vdd} * v(ebn)
vvbn_fill_1 vbn_fill_1 vbn_fill_1_src 0
xfill_1 pc_fill_1 vbp_fill_1 vbn_fill_1 vdd vss merac_fill_1

* merac_fill_2
bpc_fill_2 pc_fill_2_src 0  v = {vdd} * v(epc)
vpc_fill_2 pc_fill_2 pc_fill_2_src 0
bvbp_fill_2 vbp_fill_2_src 0  v = {vdd} * v(ebp)
vvbp_fill_2 vbp_fill_2 vbp_fill_2_src 0
bvbn_fill_2 vbn_fill_2_src 0  v = {vdd} * v(ebn)
vvbn_fill_2 vbn_fill_2 vbn_fill_2_src 0
xfill_2 pc_fill_2 vbp_fill_2 vbn_fill_2 vdd vss merac_fill_2

* merac_fill_4
bpc_fill_4 pc_fill_4_src 0  v = {vdd} * v(epc)
vpc_fill_4 pc_fill_4 pc_fill_4_src 0
bvbp_fill_4 vbp_fill_4_src 0  v = {vdd} * v(ebp)
vvbp_fill_4 vbp_fill_4 vbp_fill_4_src 0
bvbn_fill_4 vbn_fill_4_src 0  v = {vdd} * v(ebn)
vvbn_fill_4 vbn_fill_4 vbn_fill_4_src 0
xfill_4 pc_fill_4 vbp_fill_4 vbn_fill_4 vdd vss merac_fill_4

* merac_fill_8
bpc_fill_8 pc_fill_8_src 0  v = {vdd} * v(epc)
vpc_fill_8 pc_fill_8 pc_fill_8_src 0
bvbp_fill_8 vbp_fill_8_src 0  v = {vdd} * v(ebp)
vvbp_fill_8 vbp_fill_8 vbp_fill_8_src 0
bvbn_fill_8 vbn_fill_8_src 0  v = {vdd} * v(ebn)
vvbn_fill_8 vbn_fill_8 vbn_fill_8_src 0
xfill_8 pc_fill_8 vbp_fill_8 vbn_fill_8 vdd vss merac_fill_8

* merac_tap
bpc_tap pc_tap_src 0  v = {vdd} * v(epc)
vpc_tap pc_tap pc_tap_src 0
bvbp_tap vbp_tap_src 0  v = {vdd} * v(ebp)
vvbp_tap vbp_tap vbp_tap_src 0
bvbn_tap vbn_tap_src 0  v = {vdd} * v(ebn)
vvbn_tap vbn_tap vbn_tap_src 0
xtap pc_tap vbp_tap vbn_tap vdd vss merac_tap

.tran 1p 6n

* merac_fill_1, 1 site
.meas tran qpc_fill_1 integ i(vpc_fill_1) from=0.5n to=2n
.meas tran cpc_fill_1 param='-qpc_fill_1 / vdd / (1 * site) * 1e15'
.meas tran qvbp_fill_1 integ i(vvbp_fill_1) from=2.5n to=4n
.meas tran cvbp_fill_1 param='-qvbp_fill_1 / vdd / (1 * site) * 1e15'
.meas tran qvbn_fill_1 integ i(vvbn_fill_1) from=4.5n to=6n
.meas tran cvbn_fill_1 param='-qvbn_fill_1 / vdd / (1 * site) * 1e15'

* merac_fill_2, 2 sites
.meas tran qpc_fill_2 integ i(vpc_fill_2) from=0.5n to=2n
.meas tran cpc_fill_2 param='-qpc_fill_2 / vdd / (2 * site) * 1e15'
.meas tran qvbp_fill_2 integ i(vvbp_fill_2) from=2.5n to=4n
.meas tran cvbp_fill_2 param='-qvbp_fill_2 / vdd / (2 * site) * 1e15'
.meas tran qvbn_fill_2 integ i(vvbn_fill_2) from=4.5n to=6n
.meas tran cvbn_fill_2 param='-qvbn_fill_2 / vdd / (2 * site) * 1e15'

* merac_fill_4, 4 sites
.meas tran qpc_fill_4 integ i(vpc_fill_4) from=0.5n to=2n
.meas tran cpc_fill_4 param='-qpc_fill_4 / vdd / (4 * site) * 1e15'
.meas tran qvbp_fill_4 integ i(vvbp_fill_4) from=2.5n to=4n
.meas tran cvbp_fill_4 param='-qvbp_fill_4 / vdd / (4 * site) * 1e15'
.meas tran qvbn_fill_4 integ i(vvbn_fill_4) from=4.5n to=6n
.meas tran cvbn_fill_4 param='-qvbn_fill_4 / vdd / (4 * site) * 1e15'

* merac_fill_8, 8 sites
.meas tran qpc_fill_8 integ i(vpc_fill_8) from=0.5n to=2n
.meas tran cpc_fill_8 param='-qpc_fill_8 / vdd / (8 * site) * 1e15'
.meas tran qvbp_fill_8 integ i(vvbp_fill_8) from=2.5n to=4n
.meas tran cvbp_fill_8 param='-qvbp_fill_8 / vdd / (8 * site) * 1e15'
.meas tran qvbn_fill_8 integ i(vvbn_fill_8) from=4.5n to=6n
.meas tran cvbn_fill_8 param='-qvbn_fill_8 / vdd / (8 * site) * 1e15'

* merac_tap, 3 sites
.meas tran qpc_tap integ i(vpc_tap) from=0.5n to=2n
.meas tran cpc_tap param='-qpc_tap / vdd / (3 * site) * 1e15'
.meas tran qvbp_tap integ i(vvbp_tap) from=2.5n to=4n
.meas tran cvbp_tap param='-qvbp_tap / vdd / (3 * site) * 1e15'
.meas tran qvbn_tap integ i(vvbn_tap) from=4.5n to=6n
.meas tran cvbn_tap param='-qvbn_tap / vdd / (3 * site) * 1e15'

* Greatest over the cells, in fF per um
.meas tran spacer_pc_ff_um param='max(max(max(max(cpc_fill_1, cpc_fill_2), cpc_fill_4), cpc_fill_8), cpc_tap)'
.meas tran spacer_bias_ff_um param='max(max(max(max(max(max(max(max(max(cvbp_fill_1, cvbn_fill_1), cvbp_fill_2), cvbn_fill_2), cvbp_fill_4), cvbn_fill_4), cvbp_fill_8), cvbn_fill_8), cvbp_tap), cvbn_tap)'

.end
