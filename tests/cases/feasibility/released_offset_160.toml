# ------------------------------------------------------------------------------
# released_offset_160.toml : released gate, one pair device 160 mV weaker
# ------------------------------------------------------------------------------
design         = "released"
load_ff        = 4.0
pair_offset_mv = 160.0

# ---- Former misses -----------------------------------------------------------
# Each failed with the schematic decision's sizes (0.15/0.40 source, 3 x 3 um
# capacitor) and passes with the drawn ones.
[passed]
"ss/legal/010"  = "stage 1 1 rail at 0.686 V at the PC peak"
"ss/legal/0111" = "stage 1 1 rail at 0.713 V at the PC peak"
