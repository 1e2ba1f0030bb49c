# ------------------------------------------------------------------------------
# cells_8ff.toml : drawn cells, 8 fF on every rail
# ------------------------------------------------------------------------------
design        = "cells"
load_ff       = 8.0
matrix        = true

# ---- Listed misses -----------------------------------------------------------
# Figures of the extracted cells
[misses]
"ss/legal/010"      = "stage 1 1 rail at 0.937 V"
"ss/legal/0111"     = "stage 1 1 rail at 0.939 V"
"ss/rest/010"       = "stage 1 1 rail at 0.948 V"
"ss/rest/0111"      = "stage 1 1 rail at 0.952 V"
"ss/high/010"       = "stage 1 1 rail at 0.943 V"
"ss/high/0111"      = "stage 1 1 rail at 0.945 V"
"ss/low/010"        = "stage 1 1 rail at 0.936 V"
"ss/low/0111"       = "stage 1 1 rail at 0.937 V"
"ss_cold/rest/010"  = "stage 1 1 rail at 0.927 V"
"ss_cold/rest/0111" = "stage 1 1 rail at 0.935 V"
