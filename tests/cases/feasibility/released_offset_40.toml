# ------------------------------------------------------------------------------
# released_offset_40.toml : released gate, one pair device 40 mV weaker
# ------------------------------------------------------------------------------
design         = "released"
load_ff        = 4.0
pair_offset_mv = 40.0
