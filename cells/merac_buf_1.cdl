* ------------------------------------------------------------------------------
* merac_buf_1.cdl : static buffer schematic
* ------------------------------------------------------------------------------
.SUBCKT merac_buf_1 A X PC VBP VBN VDD VSS
*.PININFO A:I X:O PC:I VBP:I VBN:I VDD:B VSS:B

* input stage
MP1 an A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN2 an A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1

* output stage
MP3 X an VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 X an VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
