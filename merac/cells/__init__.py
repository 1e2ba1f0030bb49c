# ------------------------------------------------------------------------------
# __init__.py : MERAC cell registry
# ------------------------------------------------------------------------------
from merac.cells import interface, scal

CELLS = {
    "scal_inv_p":   scal.scal_inv_p,
    "scal_inv_n":   scal.scal_inv_n,
    "scal_xnor2_p": scal.scal_xnor2_p,
    "in_cmos2dr":   interface.in_cmos2dr,
    "out_dr2cmos":  interface.out_dr2cmos,
}

PORTS = {
    "scal_inv_p":   scal.PORTS,
    "scal_inv_n":   scal.PORTS,
    "scal_xnor2_p": scal.XNOR_PORTS,
    "in_cmos2dr":   interface.IN_PORTS,
    "out_dr2cmos":  interface.OUT_PORTS,
}
