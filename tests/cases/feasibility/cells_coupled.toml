# ------------------------------------------------------------------------------
# cells_coupled.toml : drawn cells, 1.5 fF between the rails
# ------------------------------------------------------------------------------
design        = "cells"
load_ff       = 2.5
coupling_ff   = 1.5
matrix        = true

# ---- Listed misses -----------------------------------------------------------
# Figures of the extracted cells
[misses]
"ss_cold/rest/010"  = "stage 1 1 rail at 0.946 V"
"ss_cold/rest/0111" = "stage 1 1 rail at 0.957 V"
