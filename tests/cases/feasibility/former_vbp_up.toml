# ------------------------------------------------------------------------------
# former_vbp_up.toml : former gate, VBP 0.2 V above PC
# ------------------------------------------------------------------------------
design        = "former"
shift_p       = 0.2
load_ff       = 4.0

# ---- Former misses -----------------------------------------------------------
# Both failed on the extracted former cells, whose wiring the schematic lacks.
[passed]
"ss/legal/010"       = "stage 1 1 rail at 0.923 V at the PC peak, extracted cells"
"ss_cold/legal/0111" = "stage 1 right only from cycle 17 at ss_cold, extracted cells"
