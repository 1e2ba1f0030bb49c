* ------------------------------------------------------------------------------
* merac_inv_2.cdl : static inverter schematic, double drive
* ------------------------------------------------------------------------------
.SUBCKT merac_inv_2 A Y PC VBP VBN VDD VSS
*.PININFO A:I Y:O PC:I VBP:I VBN:I VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
.ENDS
