* ------------------------------------------------------------------------------
* merac_tielo.cdl : constant 0 schematic
* ------------------------------------------------------------------------------
.SUBCKT merac_tielo LO PC VBP VBN VDD VSS
*.PININFO LO:O PC:I VBP:I VBN:I VDD:B VSS:B
MP1 held held VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN2 LO held VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
