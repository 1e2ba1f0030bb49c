# ------------------------------------------------------------------------------
# scal_8ff.toml : chosen gate with 8 fF on every rail
# ------------------------------------------------------------------------------
topology = "gated_rail_pair"
shift_p  = 0.0
shift_n  = 0.0
load_ff  = 8.0

[sizes.p]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.50]
guard    = [0.15, 0.13]
restore  = [0.15, 0.13]

[sizes.n]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.50]
guard    = [0.15, 0.13]
restore  = [0.15, 0.13]

# ---- Listed misses -----------------------------------------------------------
[misses]
"ss/legal/0111"     = "stage 1 never overturns at ss"
"ss_cold/legal/010" = "stage 1 never overturns at ss_cold"
