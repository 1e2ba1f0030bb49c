# ------------------------------------------------------------------------------
# sizes.py : device sizes of every MERAC cell
# ------------------------------------------------------------------------------
# (W, L) in um per device role. The CDL schematics state the same numbers and
# LVS compares them; the feasibility bench reads them from here too.

# ---- SCAL gates -------------------------------------------------------------
# The switches take their own output on the gate, so a source branch closes once
# its output has risen. The release devices clear the restore node whose input
# is 1 while the tail is high near the PC trough, and the reset device empties
# the tail as PC rises. The source is short and wide because the drawn tail
# carries about 2.7 fF of wiring, which a 0.15/0.40 source charged too late at
# the slow corners.
TOPOLOGY = "released"

GATE = {
    "pair":     (0.15, 0.13),
    "switch":   (0.15, 0.13),
    "function": (0.15, 0.13),
    "source":   (0.30, 0.13),
    "guard":    (0.15, 0.13),
    "restore":  (0.15, 0.13),
    "release":  (0.15, 0.13),
    "reset":    (0.15, 0.13),
}

# Schematic candidate of the same gate (MERAC row template, section 7.7)
RELEASED_TOPOLOGY = TOPOLOGY
RELEASED = GATE

# Former drawn gate: PC-gated switches, no release, biased by copies of PC
FORMER_TOPOLOGY = "gated_rail_pair"
SHIFT_P = 0.0
SHIFT_N = 0.0
FORMER = {
    "pair":     (0.15, 0.13),
    "switch":   (0.15, 0.13),
    "function": (0.15, 0.13),
    "source":   (0.15, 0.20),
    "guard":    (0.15, 0.13),
    "restore":  (0.15, 0.13),
}

# Bias shifter pair: a copy of each source, diode-connected, sets the line's
# resting level from its rail, and a MIM capacitor carries PC's swing on top.
# The capacitor also holds the line against the charge that the gates' tails
# and restore nodes couple into their bias track, which a 3 x 3 um capacitor
# could not do for the extracted cells. The limiters keep the reference below
# 0.4 uA at tt. Each is a series stack, because the model library covers
# lengths up to 10 um only.
SHIFTER = {
    "limiter_p":  (0.15, 10.0),     # NMOS, VBP reference to VSS, ten in series
    "limiter_n":  (0.15, 10.0),     # PMOS, VBN reference to VDD, six in series
    "limiter_p_count": 10,
    "limiter_n_count": 6,
    "resistor":   (0.15, 4.0),      # each device of the two transmission gates
    "coupling":   (5.0, 5.0),       # cap_cmim W, L
}

SCAL = {
    "scal_inv_p": dict(GATE),
    "scal_inv_n": dict(GATE),
    # The guards and restores keep the inverter's size because wider ones fight
    # the rising rail and stop the overturn at ss and ss_cold.
    "scal_xnor2_p": {
        "pair":     (0.15, 0.13),
        "switch":   (0.45, 0.13),   # one diffusion with the function devices
        "function": (0.45, 0.13),   # two in series, widened for the slow corners
        "source":   (0.30, 0.13),
        "guard":    (0.15, 0.13),
        "restore":  (0.15, 0.13),
        "release":  (0.15, 0.13),
        "reset":    (0.15, 0.13),
    },
}

# ---- Interface cells ---------------------------------------------------------
INTERFACE = {
    "in_cmos2dr": {
        # Sized on the extracted cell, where the pass gate drives about 2 fF of
        # wiring on its output, so that Y and Y_N cross VDD/2 within 4 ps.
        "first_n":  (0.55, 0.13),
        "first_p":  (0.70, 0.13),
        "pass_n":   (0.35, 0.13),
        "pass_p":   (0.60, 0.13),
        "out_n":    (0.30, 0.13),
        "out_p":    (0.45, 0.13),
    },
    # The drawn cell carries about 5 fF of wiring on S_N, so the input pair and
    # tail are widened and the loads shortened to write the latch before
    # the PC peak and to let Q fall within 0.4 ns of it at the slow corners.
    "out_dr2cmos": {
        "input":    (0.45, 0.13),
        "tail":     (0.60, 0.13),
        "pair":     (0.15, 0.13),
        "load":     (0.15, 0.25),
        "out_n":    (0.30, 0.13),
        "out_p":    (0.45, 0.13),
    },
}

# ---- Static cells ------------------------------------------------------------
# The inverters and buffers carry the total widths of the kit's cells of the
# same drive, each stage in one finger where the row height allows it. W is
# per finger.
STATIC = {
    "merac_inv_1": {
        "n":           (0.74, 0.13),
        "p":           (1.12, 0.13),
    },
    "merac_inv_2": {
        "n":           (1.48, 0.13),
        "p":           (2.24, 0.13),
    },
    "merac_buf_1": {
        "first_n":     (0.55, 0.13),
        "first_p":     (0.84, 0.13),
        "out_n":       (0.74, 0.13),
        "out_p":       (1.12, 0.13),
    },
    "merac_buf_4": {
        "first_n":     (0.74, 0.13),
        "first_p":     (1.68, 0.13),
        "out_n":       (1.48, 0.13),
        "out_p":       (2.24, 0.13),
        "out_fingers": 2,
    },
    # The diode-connected device leaves the driving gate 0.2 to 0.5 V from its
    # rail, which keeps the output at the rail because it carries no DC load
    "merac_tiehi": {
        "n":           (0.30, 0.13),
        "p":           (1.12, 0.13),
    },
    "merac_tielo": {
        "n":           (0.74, 0.13),
        "p":           (0.30, 0.13),
    },
}
