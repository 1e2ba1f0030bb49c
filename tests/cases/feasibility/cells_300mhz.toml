# ------------------------------------------------------------------------------
# cells_300mhz.toml : drawn cells, 300 MHz, rated load
# ------------------------------------------------------------------------------
design        = "cells"
load_ff       = 4.0
frequency_mhz = 300.0
matrix        = true

# ---- Listed misses -----------------------------------------------------------
# Figures of the extracted cells
[misses]
"ss/legal/010"       = "stage 1 1 rail at 0.777 V"
"ss/legal/0111"      = "stage 1 1 rail at 0.779 V"
"ss/rest/010"        = "stage 1 1 rail at 0.884 V"
"ss/rest/0111"       = "stage 1 1 rail at 0.889 V"
"ss/high/010"        = "stage 1 1 rail at 0.809 V"
"ss/high/0111"       = "stage 1 1 rail at 0.813 V"
"ss/low/010"         = "stage 1 1 rail at 0.769 V"
"ss/low/0111"        = "stage 1 1 rail at 0.771 V"
"ss_cold/legal/010"  = "stage 1 1 rail at 0.890 V"
"ss_cold/legal/0111" = "stage 1 1 rail at 0.892 V"
"ss_cold/rest/010"   = "stage 1 1 rail at 0.764 V"
"ss_cold/rest/0111"  = "stage 1 1 rail at 0.783 V"
"ss_cold/high/010"   = "stage 1 1 rail at 0.901 V"
"ss_cold/high/0111"  = "stage 1 1 rail at 0.904 V"
"ss_cold/low/010"    = "stage 1 1 rail at 0.886 V"
"ss_cold/low/0111"   = "stage 1 1 rail at 0.888 V"
