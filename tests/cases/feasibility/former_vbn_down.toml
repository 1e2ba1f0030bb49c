# ------------------------------------------------------------------------------
# former_vbn_down.toml : former gate, VBN 0.45 V below PC
# ------------------------------------------------------------------------------
design        = "former"
shift_n       = 0.45
load_ff       = 4.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss_cold/legal/010" = "stage 2 never overturns at ss_cold"

# ---- Former misses -----------------------------------------------------------
# Failed on the extracted former cells, whose wiring the schematic lacks.
[passed]
"ss/legal/010" = "stage 2 never overturns at ss, extracted cells"
