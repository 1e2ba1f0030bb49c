# ------------------------------------------------------------------------------
# gated_shifted.toml : guarded restore stacks, VBP and VBN shifted 0.4 V
# ------------------------------------------------------------------------------
topology = "gated_rail_pair"
shift_p  = 0.4
shift_n  = 0.4
load_ff  = 6.0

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
"tt/legal/0111" = "stage 1 keeps its first value (1.20 V / 0.00 V) at 6 fF and never overturns"
"ss/legal/0111" = "stage 1 keeps its first value (1.07 V / 0.00 V) at 6 fF and never overturns"
