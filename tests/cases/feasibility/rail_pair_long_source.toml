# ------------------------------------------------------------------------------
# rail_pair_long_source.toml : opposite-type pair with a weaker source
# ------------------------------------------------------------------------------
topology = "rail_pair"
shift_p  = 0.0
shift_n  = 0.0

[sizes.p]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.50]
restore  = [0.15, 0.13]

[sizes.n]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.50]
restore  = [0.15, 0.13]

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/0111" = "stage 1 keeps its first value (1.08 V / 0.00 V) and never overturns"
