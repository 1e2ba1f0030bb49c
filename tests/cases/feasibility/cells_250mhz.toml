# ------------------------------------------------------------------------------
# cells_250mhz.toml : extracted cells at 250 MHz with the rated load
# ------------------------------------------------------------------------------
design   = "cells"
load_ff  = 4.0
frequency_mhz= 250.0

# ---- Former misses -----------------------------------------------------------
# Both failed on the cells as first drawn and pass on the compacted cells.
[passed]
"ss/legal/0111"     = "stage 1 1 rail at 0.734 V and 0 rail at 0.256 V at the PC peak, first cells"
"ss_cold/legal/010" = "stage 1 1 rail at 0.909 V and 0 rail at 0.111 V at the PC peak, first cells"
