MERAC energy reference: static inverter into 100 fF
* ------------------------------------------------------------------------------
* inverter.sp : SG13G2 inverter switching a load from VDD
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt

* ---- Values ------------------------------------------------------------------
.param vsupply = 1.2
.param cap     = 100e-15
.param freq    = 100e6

* ---- Circuit -----------------------------------------------------------------
* Input edges sit a quarter period away from whole periods, where windows start.
vdd  vdd  0    {vsupply}
vin  in   0    pulse(0 {vsupply} {0.25/freq} 50p 50p {0.5/freq-50e-12} {1/freq})
xp   out  in   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xn   out  in   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
cl   out  0    {cap}

* ---- Run ---------------------------------------------------------------------
.control
tran 5p 40n 0 5p
wrdata inverter.dat v(vdd) i(vdd)
.endc

.end
