# ------------------------------------------------------------------------------
# released_pc_bias.toml : released gate with VBP and VBN equal to PC
# ------------------------------------------------------------------------------
design   = "released"
bias     = "pc"
load_ff  = 4.0
