# ------------------------------------------------------------------------------
# paper.toml : gates as read from the paper, first-guess sizes
# ------------------------------------------------------------------------------
topology = "paper"
shift_p  = 0.3
shift_n  = 0.3

[sizes.p]
pair     = [0.50, 0.13]
switch   = [0.50, 0.13]
function = [0.50, 0.13]
source   = [0.30, 0.13]

[sizes.n]
pair     = [0.50, 0.13]
switch   = [0.50, 0.13]
function = [0.50, 0.13]
source   = [0.30, 0.13]

# ---- Listed misses -----------------------------------------------------------
[misses]
"tt/legal/0111"    = "stage 1 both rails at 1.41 V at every PC peak from cycle 5"
"ss_cold/rest/010" = "stage 1 both rails at 1.29 to 1.31 V at every PC peak from cycle 5"
