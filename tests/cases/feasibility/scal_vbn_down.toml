# ------------------------------------------------------------------------------
# scal_vbn_down.toml : chosen gate with VBN 0.45 V below PC
# ------------------------------------------------------------------------------
topology = "gated_rail_pair"
shift_p  = 0.0
shift_n  = 0.45
load_ff  = 4.0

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
"ss_cold/legal/010" = "stage 2 never overturns at ss_cold"
