* ------------------------------------------------------------------------------
* merac_fill_8.cdl : filler of 8 sites, no devices
* ------------------------------------------------------------------------------
.SUBCKT merac_fill_8 PC VBP VBN VDD VSS
*.PININFO PC:I VBP:I VBN:I VDD:B VSS:B
.ENDS
