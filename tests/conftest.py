# ------------------------------------------------------------------------------
# conftest.py : shared pytest setup and Magic leaf fixture
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

os.environ["PDK"] = "ihp-sg13g2"

from merac.leaves import Leaf, build_leaves  # noqa: E402
from merac.studies import shifter  # noqa: E402

NMOS = Leaf("sg13_lv_nmos", 0.50, 0.13)
PMOS = Leaf("sg13_lv_pmos", 0.50, 0.13)


# ---- Leaves ------------------------------------------------------------------
# Built once per session and shared by the leaf and primitive tests.
@pytest.fixture(scope="session")
def leaf_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leaves")
    build_leaves([NMOS, PMOS], folder)
    return folder


# ---- Bias-line moves ---------------------------------------------------------
def ramp(time, start, stop, period, line, change):
    """A move of change over the samples of line from start to stop, flat
    outside them, which the settling measure reads as exactly change."""
    points = shifter.sample_times(start, stop, period)[line]
    return np.interp(time, [points[0], points[-1]], [0.0, change])
