# ------------------------------------------------------------------------------
# released_offset_60.toml : released gate, one pair device 60 mV weaker, 100 MHz
# ------------------------------------------------------------------------------
design         = "released"
load_ff        = 4.0
frequency_mhz  = 100.0
pair_offset_mv = 60.0

# ---- Former misses -----------------------------------------------------------
# Each failed with the schematic decision's sizes (0.15/0.40 source, 3 x 3 um
# capacitor) and passes with the drawn ones.
[passed]
"tt/rest/0111" = "stage 2 right only from cycle 17 while the bias lines settle"
