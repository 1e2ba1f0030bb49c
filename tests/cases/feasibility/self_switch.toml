# ------------------------------------------------------------------------------
# self_switch.toml : guarded stacks, switches closed by their own output
# ------------------------------------------------------------------------------
topology = "self_switch"
bias     = "shifter"
shift_p  = 0.0
shift_n  = 0.0
load_ff  = 4.0

[sizes.p]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.40]
guard    = [0.15, 0.13]
restore  = [0.15, 0.13]

[sizes.n]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.40]
guard    = [0.15, 0.13]
restore  = [0.15, 0.13]

# ---- Listed misses -----------------------------------------------------------
# The switches close the branches, but with nothing to clear the old 1 rail the
# new one never overtakes it at the slow corners.
[misses]
"ss/legal/0111"     = "stage 1 never overturns at ss"
"ss_cold/legal/010" = "stage 1 never overturns at ss_cold"
