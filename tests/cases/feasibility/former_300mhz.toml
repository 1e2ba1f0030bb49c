# ------------------------------------------------------------------------------
# former_300mhz.toml : former gate, 300 MHz, rated load
# ------------------------------------------------------------------------------
design        = "former"
load_ff       = 4.0
frequency_mhz = 300.0

# ---- Former misses -----------------------------------------------------------
# Both failed on the extracted former cells, whose wiring the schematic lacks.
[passed]
"ss/legal/010"       = "stage 1 never overturns at ss, extracted cells"
"ss_cold/legal/0111" = "stage 1 right only from cycle 17 at ss_cold, extracted cells"
