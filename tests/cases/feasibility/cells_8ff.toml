# ------------------------------------------------------------------------------
# cells_8ff.toml : extracted cells with 8 fF on every rail
# ------------------------------------------------------------------------------
design   = "cells"
load_ff  = 8.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/010"       = "stage 1 1 rail at 0.596 V at the PC peak"
"ss_cold/legal/0111" = "stage 1 1 rail at 0.672 V at the PC peak"
