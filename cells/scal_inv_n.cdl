* ------------------------------------------------------------------------------
* scal_inv_n.cdl : SCAL N gate inverter schematic
* ------------------------------------------------------------------------------
.SUBCKT scal_inv_n A A_N Y Y_N PC VBP VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O PC:I VBP:I VBN:I VDD:B VSS:B

* sense pair
MN1 Y Y_N PC VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN2 Y_N Y PC VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* current switches
MN3 Y PC n1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN4 Y_N PC n2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* function
MN5 n1 A XN VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN6 n2 A_N XN VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* current source
MN7 XN VBN VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.20u ng=1

* restore stacks to VDD
MP8 Y A r1 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP9 Y_N A_N r2 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP10 r1 Y_N VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP11 r2 Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
.ENDS
