* ------------------------------------------------------------------------------
* out_dr2cmos.cdl : dual-rail to static sampling latch schematic
* ------------------------------------------------------------------------------
.SUBCKT out_dr2cmos A A_N Q PC VBP VBN VDD VSS
*.PININFO A:I A_N:I Q:O PC:I VBP:I VBN:I VDD:B VSS:B

* input pair on a PC-gated tail
MN1 S_N A T VSS sg13_lv_nmos m=1 w=0.45u l=0.13u ng=1
MN2 S A_N T VSS sg13_lv_nmos m=1 w=0.45u l=0.13u ng=1
MN3 T PC VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1

* latch, NMOS sense pair and PMOS loads
MN4 S S_N VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN5 S_N S VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP6 S S_N VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.25u ng=1
MP7 S_N S VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.25u ng=1

* output stage
MP8 Q S_N VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN9 Q S_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
