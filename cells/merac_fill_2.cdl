* ------------------------------------------------------------------------------
* merac_fill_2.cdl : filler of 2 sites, no devices
* ------------------------------------------------------------------------------
.SUBCKT merac_fill_2 PC VBP VBN VDD VSS
*.PININFO PC:I VBP:I VBN:I VDD:B VSS:B
.ENDS
