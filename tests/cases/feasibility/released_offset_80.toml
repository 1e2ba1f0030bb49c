# ------------------------------------------------------------------------------
# released_offset_80.toml : released gate, one pair device 80 mV weaker
# ------------------------------------------------------------------------------
design         = "released"
load_ff        = 4.0
pair_offset_mv = 80.0
