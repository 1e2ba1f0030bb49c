# ------------------------------------------------------------------------------
# __init__.py : MERAC cell registry
# ------------------------------------------------------------------------------
from merac.cells import scal

CELLS = {
    "scal_inv_p": scal.scal_inv_p,
    "scal_inv_n": scal.scal_inv_n,
}

PORTS = {
    "scal_inv_p": scal.PORTS,
    "scal_inv_n": scal.PORTS,
}
