* ------------------------------------------------------------------------------
* merac_fill_4.cdl : filler of 4 sites, no devices
* ------------------------------------------------------------------------------
.SUBCKT merac_fill_4 PC VBP VBN VDD VSS
*.PININFO PC:I VBP:I VBN:I VDD:B VSS:B
.ENDS
