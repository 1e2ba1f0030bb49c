* ------------------------------------------------------------------------------
* scal_inv_n.cdl : SCAL N gate inverter schematic
* ------------------------------------------------------------------------------
.SUBCKT scal_inv_n A A_N Y Y_N PC VBP VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O PC:I VBP:I VBN:I VDD:B VSS:B

* sense pair
MN1 Y Y_N PC VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN2 Y_N Y PC VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* current switches, each gated by its own output
MN3 Y Y n1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN4 Y_N Y_N n2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* function
MN5 n1 A XN VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN6 n2 A_N XN VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* current source
MN7 XN VBN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1

* restore stacks to VDD
MP8 Y A r1 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP9 Y_N A_N r2 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP10 r1 Y_N VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP11 r2 Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1

* release of the restore nodes and reset of the tail
MP12 r1 XN VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP13 r2 XN VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP14 XN PC VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
.ENDS
