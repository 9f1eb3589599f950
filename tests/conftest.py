import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))


# pytest.approx passes anything within 1e-12 of the expected value unless abs is given,
# and most figures here are picoseconds, femtocoulombs or microamps, so that default hid
# four comparisons of the wrong sign in tests/test_loop.py. Here abs defaults to 0, and
# rel keeps pytest's 1e-6 where neither is given.
import pytest  # noqa: E402

_approx = pytest.approx


def _approx_without_floor(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        abs = 0.0
        if rel is None:
            rel = 1e-6
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = _approx_without_floor
