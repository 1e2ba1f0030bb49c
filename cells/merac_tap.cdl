* ------------------------------------------------------------------------------
* merac_tap.cdl : well and substrate tie, no devices
* ------------------------------------------------------------------------------
.SUBCKT merac_tap PC VBP VBN VDD VSS
*.PININFO PC:I VBP:I VBN:I VDD:B VSS:B
.ENDS
