# ------------------------------------------------------------------------------
# released_offset_60.toml : released gate, one pair device 60 mV weaker, 100 MHz
# ------------------------------------------------------------------------------
design         = "released"
load_ff        = 4.0
frequency_mhz  = 100.0
pair_offset_mv = 60.0

# ---- Listed misses -----------------------------------------------------------
[misses]
"tt/rest/0111" = "stage 2 right only from cycle 17 while the bias lines settle"
