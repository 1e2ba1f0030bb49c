# ------------------------------------------------------------------------------
# cells_300mhz.toml : drawn cells, 300 MHz, rated load
# ------------------------------------------------------------------------------
design        = "cells"
load_ff       = 4.0
frequency_mhz = 300.0
matrix        = true

# ---- Listed misses -----------------------------------------------------------
# Figures of the same gate on schematics (design = "released"), until the
# cells are extracted
[misses]
"ss/legal/010"  = "stage 2 1 rail at 0.977 V at the PC trough"
"ss/legal/0111" = "stage 2 1 rail at 0.979 V at the PC trough"
"ss/rest/010"   = "stage 1 1 rail at 0.961 V at the PC peak"
