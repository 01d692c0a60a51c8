# -----------------------------------------------------------------------------
# test_bounds.py    Specification bounds, never widened
# -----------------------------------------------------------------------------

import glob
import os
import tomllib

from adcurra import csm, nldm, solver, verify

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_own_bounds_are_the_specification_s():
    assert csm.AC_BOUND_PCT == 5.0
    assert nldm.SHARE_PCT == 1.5
    assert nldm.SHARE_TIME == 0.5e-12
    assert nldm.MAX_POINTS == 12
    assert csm.SIGNAL_RATIO == 100.0
    assert csm.RELTOL == 1e-6 and "reltol=1e-6 " in csm.MODEL_OPTIONS
    assert csm.ABSTOL == 1e-10 and " abstol=1e-10 " in csm.MODEL_OPTIONS
    assert solver.DOUBLINGS == 12
    assert solver.SETTLE_SHARE == 0.01


def test_no_signoff_configuration_widens_a_bound():
    # a class of arcs given a wider bound would pass a miss and keep it in the library
    for path in glob.glob(os.path.join(ROOT, "signoff", "*.toml")):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        assert "wider" not in data.get("models", {}), path
        for key, value in data.get("limits", {}).items():
            assert key not in ("arc_error_pct", "arc_error_ps", "reference_plain_pct",
                               "reference_extracted_pct") or path.endswith("limits.toml"), (path, key)


def test_locked_limits_hold_the_specification():
    with open(os.path.join(ROOT, "signoff", "adcurra.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)["limits"]
    assert limits == {"arc_error_pct": 5, "arc_error_ps": 2, "reference_plain_pct": 10}
