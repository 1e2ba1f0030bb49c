# ------------------------------------------------------------------------------
# cells_8ff.toml : extracted cells with 8 fF on every rail
# ------------------------------------------------------------------------------
design   = "cells"
load_ff  = 8.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/010"       = "stage 1 never overturns at ss"
"ss_cold/legal/0111" = "stage 1 overturns only at cycle 17 at ss_cold"
