* ------------------------------------------------------------------------------
* in_cmos2dr.cdl : static input to dual-rail schematic
* ------------------------------------------------------------------------------
.SUBCKT in_cmos2dr A Y Y_N PC VBP VBN VDD VSS
*.PININFO A:I Y:O Y_N:O PC:I VBP:I VBN:I VDD:B VSS:B

* true path, two inverters
MP1 an A VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MN2 an A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP3 Y an VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN4 Y an VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1

* complement path, pass gate for the delay of the first inverter
MN5 ad VDD A VSS sg13_lv_nmos m=1 w=0.35u l=0.13u ng=1
MP6 ad VSS A VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP7 Y_N ad VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN8 Y_N ad VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
