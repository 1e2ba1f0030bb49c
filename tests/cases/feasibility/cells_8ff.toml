# ------------------------------------------------------------------------------
# cells_8ff.toml : drawn cells, 8 fF on every rail
# ------------------------------------------------------------------------------
design        = "cells"
load_ff       = 8.0
matrix        = true

# ---- Listed misses -----------------------------------------------------------
# Figures of the same gate on schematics (design = "released"), until the
# cells are extracted
[misses]
"ss/rest/010"  = "stage 1 1 rail at 0.910 V at the PC peak"
"ss/rest/0111" = "stage 1 1 rail at 0.942 V at the PC peak"
