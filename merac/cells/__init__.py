# ------------------------------------------------------------------------------
# __init__.py : MERAC cell registry
# ------------------------------------------------------------------------------
from merac.cells import interface, placement, scal, standard

CELLS = {
    "scal_inv_p":   scal.scal_inv_p,
    "scal_inv_n":   scal.scal_inv_n,
    "scal_xnor2_p": scal.scal_xnor2_p,
    "in_cmos2dr":   interface.in_cmos2dr,
    "out_dr2cmos":  interface.out_dr2cmos,
    "merac_inv_1":  standard.merac_inv_1,
    "merac_inv_2":  standard.merac_inv_2,
    "merac_buf_1":  standard.merac_buf_1,
    "merac_buf_4":  standard.merac_buf_4,
    "merac_tiehi":  standard.merac_tiehi,
    "merac_tielo":  standard.merac_tielo,
    "merac_tap":    standard.merac_tap,
    "merac_fill_1": standard.merac_fill_1,
    "merac_fill_2": standard.merac_fill_2,
    "merac_fill_4": standard.merac_fill_4,
    "merac_fill_8": standard.merac_fill_8,
}

PORTS = {
    "scal_inv_p":   scal.PORTS,
    "scal_inv_n":   scal.PORTS,
    "scal_xnor2_p": scal.XNOR_PORTS,
    "in_cmos2dr":   interface.IN_PORTS,
    "out_dr2cmos":  interface.OUT_PORTS,
    "merac_inv_1":  standard.INV_PORTS,
    "merac_inv_2":  standard.INV_PORTS,
    "merac_buf_1":  standard.BUF_PORTS,
    "merac_buf_4":  standard.BUF_PORTS,
    "merac_tiehi":  standard.TIEHI_PORTS,
    "merac_tielo":  standard.TIELO_PORTS,
    "merac_tap":    placement.TEMPLATE_PORTS,
    "merac_fill_1": placement.TEMPLATE_PORTS,
    "merac_fill_2": placement.TEMPLATE_PORTS,
    "merac_fill_4": placement.TEMPLATE_PORTS,
    "merac_fill_8": placement.TEMPLATE_PORTS,
}

# LEF class of the cells that are not plain CORE
CLASSES = {
    "merac_tap":    "CORE WELLTAP",
    "merac_fill_1": "CORE SPACER",
    "merac_fill_2": "CORE SPACER",
    "merac_fill_4": "CORE SPACER",
    "merac_fill_8": "CORE SPACER",
}
