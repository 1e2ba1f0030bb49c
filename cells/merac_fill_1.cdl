* ------------------------------------------------------------------------------
* merac_fill_1.cdl : filler of 1 site, no devices
* ------------------------------------------------------------------------------
.SUBCKT merac_fill_1 PC VBP VBN VDD VSS
*.PININFO PC:I VBP:I VBN:I VDD:B VSS:B
.ENDS
