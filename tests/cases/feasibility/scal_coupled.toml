# ------------------------------------------------------------------------------
# scal_coupled.toml : chosen gate with 1.5 fF between the rails of a pair
# ------------------------------------------------------------------------------
topology = "gated_rail_pair"
shift_p  = 0.0
shift_n  = 0.0
load_ff  = 2.5
coupling_ff= 1.5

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
"tt/legal/0111" = "stage 3 0 rail at 0.117 V at the PC peak"
