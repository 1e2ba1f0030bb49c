MERAC charge reference: capacitor filled from VDD and emptied into VSS once a cycle
* ------------------------------------------------------------------------------
* switched_cap.sp : switched capacitor between VDD and VSS
* ------------------------------------------------------------------------------
.param vsupply = 1.2
.param cap     = 100e-15
.param freq    = 100e6

* ---- Circuit -----------------------------------------------------------------
* The fill switch is closed from 5% to 40% of each cycle and the empty switch
* from 55% to 90%, so the capacitor is empty at every whole period.
vdd   vdd   0    {vsupply}
vss   vss   0    0
vfill fill  0    pulse(0 1 {0.05/freq} 50p 50p {0.35/freq} {1/freq})
vempt empty 0    pulse(0 1 {0.55/freq} 50p 50p {0.35/freq} {1/freq})
s1    vdd   x    fill  0  switch
s2    x     vss  empty 0  switch
c1    x     0    {cap}
.model switch sw vt=0.5 vh=0 ron=1e3 roff=1e12

* ---- Run ---------------------------------------------------------------------
.control
tran 5p 40n 0 5p
wrdata switched_cap.dat v(vdd) i(vdd) i(vss)
.endc

.end
