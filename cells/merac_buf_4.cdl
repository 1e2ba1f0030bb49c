* ------------------------------------------------------------------------------
* merac_buf_4.cdl : static buffer schematic, fourfold drive
* ------------------------------------------------------------------------------
.SUBCKT merac_buf_4 A X PC VBP VBN VDD VSS
*.PININFO A:I X:O PC:I VBP:I VBN:I VDD:B VSS:B

* input stage
MP1 an A VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1
MN2 an A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1

* output stage, two fingers each
MP3 X an VDD VDD sg13_lv_pmos m=2 w=2.24u l=0.13u ng=1
MN4 X an VSS VSS sg13_lv_nmos m=2 w=1.48u l=0.13u ng=1
.ENDS
