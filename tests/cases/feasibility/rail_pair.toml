# ------------------------------------------------------------------------------
# rail_pair.toml : opposite-type pair to the rail, no guard
# ------------------------------------------------------------------------------
topology = "rail_pair"
shift_p  = 0.0
shift_n  = 0.0

[sizes.p]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.30]
restore  = [0.15, 0.13]

[sizes.n]
pair     = [0.15, 0.13]
switch   = [0.15, 0.13]
function = [0.15, 0.13]
source   = [0.15, 0.30]
restore  = [0.15, 0.13]
