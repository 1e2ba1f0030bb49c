# ------------------------------------------------------------------------------
# former_6ff.toml : former gate, 6 fF on every rail
# ------------------------------------------------------------------------------
design        = "former"
load_ff       = 6.0

# ---- Former misses -----------------------------------------------------------
# Both failed on the former cells as first drawn and passed once they were
# compacted.
[passed]
"ss/legal/0111"      = "stage 1 1 rail at 0.973 V at the PC peak, first cells"
"ss_cold/legal/0111" = "stage 3 1 rail at 0.908 V and 0 rail at 0.210 V at the PC peak, first cells"
