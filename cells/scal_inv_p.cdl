* ------------------------------------------------------------------------------
* scal_inv_p.cdl : SCAL P gate inverter schematic
* ------------------------------------------------------------------------------
.SUBCKT scal_inv_p A A_N Y Y_N PC VBP VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O PC:I VBP:I VBN:I VDD:B VSS:B

* sense pair
MP1 Y Y_N PC VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP2 Y_N Y PC VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1

* current switches, each gated by its own output
MP3 Y Y n1 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP4 Y_N Y_N n2 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1

* function
MP5 n1 A XP VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP6 n2 A_N XP VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1

* current source
MP7 XP VBP VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1

* restore stacks to VSS
MN8 Y A r1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN9 Y_N A_N r2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN10 r1 Y_N VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN11 r2 Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* release of the restore nodes and reset of the tail
MN12 r1 XP VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN13 r2 XP VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN14 XP PC VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
.ENDS
