# ------------------------------------------------------------------------------
# released_offset_120.toml : released gate, one pair device 120 mV weaker
# ------------------------------------------------------------------------------
design         = "released"
load_ff        = 4.0
pair_offset_mv = 120.0

# ---- Former misses -----------------------------------------------------------
# Each failed with the schematic decision's sizes (0.15/0.40 source, 3 x 3 um
# capacitor) and passes with the drawn ones.
[passed]
"ss/rest/010"  = "stage 1 right only from cycle 19 while the bias lines settle"
"ss/rest/0111" = "stage 1 right only from cycle 17 while the bias lines settle"
