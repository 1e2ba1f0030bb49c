# ------------------------------------------------------------------------------
# cells_vbn_down.toml : extracted cells with VBN 0.45 V below PC
# ------------------------------------------------------------------------------
design   = "cells"
shift_n  = 0.45
load_ff  = 4.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/010"      = "stage 2 never overturns at ss"
"ss_cold/legal/010" = "stage 2 never overturns at ss_cold"
