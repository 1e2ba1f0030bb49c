# ------------------------------------------------------------------------------
# cells_vbp_up.toml : extracted cells with VBP 0.2 V above PC
# ------------------------------------------------------------------------------
design   = "cells"
shift_p  = 0.2
load_ff  = 4.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/010"       = "stage 1 never overturns at ss"
"ss_cold/legal/0111" = "stage 1 never overturns at ss_cold"
