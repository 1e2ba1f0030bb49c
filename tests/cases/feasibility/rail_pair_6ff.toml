# ------------------------------------------------------------------------------
# rail_pair_6ff.toml : opposite-type pair to the rail, 0.2 um source, 6 fF
# ------------------------------------------------------------------------------
topology = "rail_pair"
shift_p  = 0.0
shift_n  = 0.0
load_ff  = 6.0

[sizes.p]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.20]
restore  = [0.15, 0.13]

[sizes.n]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.20]
restore  = [0.15, 0.13]

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/0111" = "stage 1 never overturns at ss with 6 fF on every rail"
