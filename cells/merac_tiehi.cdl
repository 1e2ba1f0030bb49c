* ------------------------------------------------------------------------------
* merac_tiehi.cdl : constant 1 schematic
* ------------------------------------------------------------------------------
.SUBCKT merac_tiehi HI PC VBP VBN VDD VSS
*.PININFO HI:O PC:I VBP:I VBN:I VDD:B VSS:B
MN1 held held VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP2 HI held VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
