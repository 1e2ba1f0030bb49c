* ------------------------------------------------------------------------------
* scal_xnor2_p.cdl : SCAL P gate two-input XNOR schematic
* ------------------------------------------------------------------------------
.SUBCKT scal_xnor2_p A A_N B B_N Y Y_N PC VBP VBN VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I VBP:I VBN:I VDD:B VSS:B

* sense pair
MP1 Y Y_N PC VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MP2 Y_N Y PC VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1

* current switches, each gated by its own output
MP3 Y Y n1 VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MP4 Y_N Y_N n2 VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1

* function tree, Y side conducts for A = B
MP5 m1 A XP VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MP6 m2 A_N XP VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MP7 n1 B m1 VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MP8 n2 B_N m1 VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MP9 n1 B_N m2 VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MP10 n2 B m2 VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1

* current source
MP11 XP VBP VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1

* restore stack of Y, guard on for A != B
MN12 Y A g1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN13 Y B g1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN14 g1 A_N r1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN15 g1 B_N r1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN16 r1 Y_N VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* restore stack of Y_N, guard on for A = B
MN17 Y_N A g2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN18 Y_N B_N g2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN19 g2 A_N r2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN20 g2 B r2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN21 r2 Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1

* release of the restore nodes and reset of the tail
MN22 r1 XP VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN23 r2 XP VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN24 XP PC VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
.ENDS
