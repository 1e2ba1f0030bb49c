# ------------------------------------------------------------------------------
# template.py : MERAC row template
# ------------------------------------------------------------------------------
# All values in um, origin at the lower left corner of the cell, VSS edge at y = 0.

SITE_NAME = "merac_site"
SITE_WIDTH = 0.48
TRACK_PITCH = 0.42
TRACKS = 14
HEIGHT = round(TRACKS * TRACK_PITCH, 3)

# ---- Supply rails (Metal1) ---------------------------------------------------
RAIL_WIDTH = 0.44
VSS_Y = 0.0
VDD_Y = HEIGHT

# ---- Metal2 tracks (name: centre y, width) -----------------------------------
M2_TRACKS = {
    "VBN": (1.26, 0.20),
    "PC":  (2.94, 0.40),
    "VBP": (4.62, 0.20),
}

# ---- Wells, implants and taps ------------------------------------------------
BAND_BOTTOM = 5.04                      # NWell band lower edge, same in every cell
WELL_OVERHANG = 0.24                    # NWell past the side and VDD edges (NW.e on the tap strip)
BODY_INSET = 0.31                       # half of NW.b, from the side and VSS edges
BODY_FLOOR = 0.62                       # lowest body edge, clear of the p-tap strip (NW.f)
TAP_HALF = 0.15                         # tap strip Activ, each side of the rail centre
PSD_STRIP_HALF = 0.18
PSD_OVERHANG = 0.07
CONTACT = 0.16
WELL_TOP = HEIGHT + 0.39

# The kit generates nBuLay under every NWell wider than about 3 um. Across two
# rows the P gate bodies would leave separate nBuLay islands closer than NBL.b,
# so every cell blocks it, wide enough for NBLB.a in a one-site cell.
BLOCK_OVERHANG = 0.52


from merac.tech import MeracError


def site_count(width):
    sites = round(width / SITE_WIDTH)
    if sites < 1 or abs(sites * SITE_WIDTH - width) > 1e-6:
        raise MeracError(f"width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return sites


def check_body(width, left, bottom, right):
    if left < BODY_INSET - 1e-6 or right > width - BODY_INSET + 1e-6:
        raise MeracError(f"NWell body from x {left} to {right} um comes closer than "
                         f"{BODY_INSET} um to a side edge of a {width} um cell")
    if not BODY_FLOOR - 1e-6 <= bottom < BAND_BOTTOM:
        raise MeracError(f"NWell body bottom y {bottom} um is not between {BODY_FLOOR} "
                         f"and {BAND_BOTTOM} um")


def shapes(width, bodies=()):
    """Template shapes of one cell as (layer, left, bottom, right, top) in um.

    Each body is (left, bottom, right) and reaches up to the band."""
    site_count(width)
    for body in bodies:
        check_body(width, *body)
    out = []

    # Rails and tracks
    for y in (VSS_Y, VDD_Y):
        out.append(("Metal1", 0.0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2))
    for centre, track_width in M2_TRACKS.values():
        out.append(("Metal2", 0.0, centre - track_width / 2, width, centre + track_width / 2))

    # Tap strips
    out.append(("Activ", 0.0, VSS_Y - TAP_HALF, width, VSS_Y + TAP_HALF))
    out.append(("pSD", -PSD_OVERHANG, VSS_Y - PSD_STRIP_HALF, width + PSD_OVERHANG,
                VSS_Y + PSD_STRIP_HALF))
    out.append(("Activ", 0.0, VDD_Y - TAP_HALF, width, VDD_Y + TAP_HALF))
    for index in range(site_count(width)):
        x = (index + 0.5) * SITE_WIDTH
        for y in (VSS_Y, VDD_Y):
            out.append(("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))

    # NWell
    out.append(("NWell", -WELL_OVERHANG, BAND_BOTTOM, width + WELL_OVERHANG, WELL_TOP))
    for left, bottom, right in bodies:
        out.append(("NWell", left, bottom, right, BAND_BOTTOM))
    out.append(("nBuLay.block", -BLOCK_OVERHANG, VSS_Y, width + BLOCK_OVERHANG, WELL_TOP))

    out.append(("prBoundary", 0.0, 0.0, width, HEIGHT))
    return out


def pins(width):
    """Pin shapes of the rails and tracks as (port, layer, left, bottom, right, top)."""
    out = []
    for port, y in (("VSS", VSS_Y), ("VDD", VDD_Y)):
        out.append((port, "Metal1", 0.0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2))
    for port, (centre, track_width) in M2_TRACKS.items():
        out.append((port, "Metal2", 0.0, centre - track_width / 2, width, centre + track_width / 2))
    return out
