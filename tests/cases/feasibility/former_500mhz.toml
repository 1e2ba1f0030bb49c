# ------------------------------------------------------------------------------
# former_500mhz.toml : former gate, 500 MHz, rated load
# ------------------------------------------------------------------------------
design        = "former"
load_ff       = 4.0
frequency_mhz = 500.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/010" = "stage 1 never overturns at ss"

# ---- Former misses -----------------------------------------------------------
# Failed on the former cells as first drawn and passed once they were compacted.
[passed]
"tt/legal/0111" = "stage 1 1 rail at 0.965 V and 0 rail at 0.132 V at the PC peak, first cells"
