# ------------------------------------------------------------------------------
# former_coupled.toml : former gate, 1.5 fF between the rails
# ------------------------------------------------------------------------------
design        = "former"
load_ff       = 2.5
coupling_ff   = 1.5

# ---- Listed misses -----------------------------------------------------------
[misses]
"ff/legal/0111" = "stage 3 0 rail at 0.102 V at the PC peak"
