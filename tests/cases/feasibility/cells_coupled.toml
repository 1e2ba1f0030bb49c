# ------------------------------------------------------------------------------
# cells_coupled.toml : drawn cells, 1.5 fF between the rails
# ------------------------------------------------------------------------------
design        = "cells"
load_ff       = 2.5
coupling_ff   = 1.5
matrix        = true

# ---- Listed misses -----------------------------------------------------------
# Figures of the same gate on schematics (design = "released"), until the
# cells are extracted
[misses]
"ss/legal/010"      = "stage 1 1 rail at 0.824 V at the PC peak"
"ss/legal/0111"     = "stage 1 1 rail at 0.898 V at the PC peak"
"ss/rest/010"       = "stage 1 never settles"
"ss/rest/0111"      = "stage 1 right only from cycle 17"
"ss/high/010"       = "stage 1 1 rail at 0.826 V at the PC peak"
"ss/high/0111"      = "stage 1 1 rail at 0.901 V at the PC peak"
"ss/low/010"        = "stage 1 1 rail at 0.818 V at the PC peak"
"ss/low/0111"       = "stage 1 1 rail at 0.892 V at the PC peak"
"ss_cold/rest/010"  = "stage 1 never settles"
"ss_cold/rest/0111" = "stage 1 right only from cycle 17"
"ff/rest/010"       = "stage 2 never settles"
