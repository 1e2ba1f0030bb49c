# ------------------------------------------------------------------------------
# sizes.py : device sizes of every MERAC cell
# ------------------------------------------------------------------------------
# (W, L) in um per device role. The CDL schematics state the same numbers and
# LVS compares them; the feasibility bench reads them from here too.

TOPOLOGY = "gated_rail_pair"

# VBP above PC and VBN below PC, in V, before clipping to the rails
SHIFT_P = 0.0
SHIFT_N = 0.0

# The source length sets the overturn strength and the energy per cycle. The
# extracted cells need 0.20 um at the slow corners, where 0.50 um was enough for
# the schematic, because the wiring adds about 2.5 fF to every output.
GATE = {
    "pair":     (0.15, 0.13),
    "switch":   (0.15, 0.13),
    "function": (0.15, 0.13),
    "source":   (0.15, 0.20),
    "guard":    (0.15, 0.13),
    "restore":  (0.15, 0.13),
}

SCAL = {
    "scal_inv_p": dict(GATE),
    "scal_inv_n": dict(GATE),
}
