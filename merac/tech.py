# ------------------------------------------------------------------------------
# tech.py : SG13G2 layers, rules and kit checks
# ------------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"


class MeracError(Exception):
    pass


# ---- Layers (GDS layer, datatype) --------------------------------------------
LAYERS = {
    "Activ":          (1, 0),
    "GatPoly":        (5, 0),
    "Cont":           (6, 0),
    "nSD":            (7, 0),
    "Metal1":         (8, 0),
    "Metal1.pin":     (8, 2),
    "Metal1.text":    (8, 25),
    "Metal2":         (10, 0),
    "Metal2.pin":     (10, 2),
    "Metal2.text":    (10, 25),
    "pSD":            (14, 0),
    "Via1":           (19, 0),
    "NWell":          (31, 0),
    "nBuLay.block":   (32, 21),
    "prBoundary":     (189, 4),
}

DBU = 0.001


# ---- Kit ---------------------------------------------------------------------
def check_kit(kit):
    if kit != KIT:
        raise MeracError(f"kit '{kit}' is not supported; MERAC is drawn for {KIT} only")


def pdk_root(kit=KIT):
    check_kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeracError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise MeracError(f"{kit} not found under PDK_ROOT ({root})")
    return path


def require_tool(name):
    found = shutil.which(name)
    if not found:
        raise MeracError(f"'{name}' not found on PATH")
    return found
