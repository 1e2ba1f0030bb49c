# ------------------------------------------------------------------------------
# cells_coupled.toml : extracted cells with 1.5 fF between the rails of a pair
# ------------------------------------------------------------------------------
design   = "cells"
load_ff  = 2.5
coupling_ff= 1.5

# ---- Listed misses -----------------------------------------------------------
[misses]
"ff/legal/0111" = "stage 3 0 rail at 0.128 V at the PC peak"
