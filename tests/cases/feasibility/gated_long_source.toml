# ------------------------------------------------------------------------------
# gated_long_source.toml : guarded restore stacks, weaker source
# ------------------------------------------------------------------------------
topology = "gated_rail_pair"
shift_p  = 0.0
shift_n  = 0.0
load_ff  = 6.0

[sizes.p]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.80]
guard    = [0.15, 0.13]
restore  = [0.15, 0.13]

[sizes.n]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.80]
guard    = [0.15, 0.13]
restore  = [0.15, 0.13]

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/0111" = "stage 1 keeps its first value (1.07 V / 0.00 V) at 6 fF and never overturns"
