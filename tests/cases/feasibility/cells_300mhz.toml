# ------------------------------------------------------------------------------
# cells_300mhz.toml : extracted cells at 300 MHz with the rated load
# ------------------------------------------------------------------------------
design   = "cells"
load_ff  = 4.0
frequency_mhz= 300.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/010"       = "stage 1 never overturns at ss"
"ss_cold/legal/0111" = "stage 1 right only from cycle 17 at ss_cold"
