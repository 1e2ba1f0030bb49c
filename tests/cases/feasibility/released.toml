# ------------------------------------------------------------------------------
# released.toml : released gate and shifter pair, every case
# ------------------------------------------------------------------------------
design   = "released"
load_ff  = 4.0
matrix   = true
