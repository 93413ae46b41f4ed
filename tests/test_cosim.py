# ============================================================================
# test_cosim.py   run log checks of the co-simulated benches
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cosim  # noqa: E402

DONE = "No. of Data Rows : 3062\nNote: Simulation executed from .control section\n"


def reversal(ahead, back):
    return f"Error: time reversal ({ahead}->{back}) in Icarus Shim VPI!\n"


def test_clean_log_has_no_steps_back():
    assert cosim.log_steps_back(DONE) == []


def test_short_steps_back_are_counted():
    text = reversal("4.2926e-08", "4.291686811e-08") + reversal("4.7926e-08", "4.792036797e-08") + DONE
    steps = cosim.log_steps_back(text)
    assert steps == pytest.approx([9.13189e-12, 5.89203e-12], rel=1e-4)


def test_long_step_back_fails():
    assert cosim.log_steps_back(reversal("4.2926e-08", "4.2896e-08") + DONE) is None


def test_other_errors_fail():
    assert cosim.log_steps_back(DONE + "Error: no such vector v(dout0)\n") is None
    assert cosim.log_steps_back("doAnalyses: TRAN:  Timestep too small; time = 1e-08\n") is None
    assert cosim.log_steps_back(reversal("4.2926e-08", "4.2920e-08") + "simulation interrupted\n") is None


def test_garbled_reversal_line_fails():
    assert cosim.log_steps_back("Error: time reversal (4.29e-08->?) in Icarus Shim VPI!\n") is None
