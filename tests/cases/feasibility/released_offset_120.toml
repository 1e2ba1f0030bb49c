# ------------------------------------------------------------------------------
# released_offset_120.toml : released gate, one pair device 120 mV weaker
# ------------------------------------------------------------------------------
design         = "released"
load_ff        = 4.0
pair_offset_mv = 120.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/rest/010"  = "stage 1 1 rail at 0.610 V at the PC peak"
"ss/rest/0111" = "stage 1 1 rail at 0.838 V at the PC peak"
