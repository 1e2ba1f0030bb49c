# ------------------------------------------------------------------------------
# former_250mhz.toml : former gate, 250 MHz, rated load
# ------------------------------------------------------------------------------
design        = "former"
load_ff       = 4.0
frequency_mhz = 250.0

# ---- Former misses -----------------------------------------------------------
# Both failed on the former cells as first drawn and passed once they were
# compacted.
[passed]
"ss/legal/0111"     = "stage 1 1 rail at 0.734 V and 0 rail at 0.256 V at the PC peak, first cells"
"ss_cold/legal/010" = "stage 1 1 rail at 0.909 V and 0 rail at 0.111 V at the PC peak, first cells"
