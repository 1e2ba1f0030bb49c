# ------------------------------------------------------------------------------
# cells_vbp_up.toml : extracted cells with VBP 0.2 V above PC
# ------------------------------------------------------------------------------
design   = "cells"
shift_p  = 0.2
load_ff  = 4.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/010"       = "stage 1 1 rail at 0.923 V at the PC peak"
"ss_cold/legal/0111" = "stage 1 right only from cycle 17 at ss_cold"
