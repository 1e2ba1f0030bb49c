# ------------------------------------------------------------------------------
# return_pair.toml : diode-connected return pair to PC
# ------------------------------------------------------------------------------
topology = "return_pair"
shift_p  = 0.3
shift_n  = 0.3

[sizes.p]
pair     = [0.50, 0.13]
switch   = [0.50, 0.13]
function = [0.50, 0.13]
source   = [0.30, 0.13]
return   = [0.30, 0.13]

[sizes.n]
pair     = [0.50, 0.13]
switch   = [0.50, 0.13]
function = [0.50, 0.13]
source   = [0.30, 0.13]
return   = [0.30, 0.13]

# ---- Listed misses -----------------------------------------------------------
[misses]
"tt/legal/0111" = "stage 1 overturns, but its 0 rail stays at 0.70 to 0.76 V at the PC peak"
