# ------------------------------------------------------------------------------
# sizes.py : device sizes of every MERAC cell
# ------------------------------------------------------------------------------
# (W, L) in um per device role. The CDL schematics state the same numbers and
# LVS compares them. Sizes follow the gates of True Single-Phase Adiabatic
# Circuitry (section IV-A) until the gate topology is settled.

SCAL = {
    "scal_inv_p": {
        "pair":     (0.50, 0.13),
        "switch":   (0.50, 0.13),
        "function": (0.50, 0.13),
        "source":   (0.30, 0.13),
    },
    "scal_inv_n": {
        "pair":     (0.50, 0.13),
        "switch":   (0.50, 0.13),
        "function": (0.50, 0.13),
        "source":   (0.30, 0.13),
    },
}
