# ============================================================================
# test_power_deck.py   metered top of the power bench against the top cell
# ============================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pd_split  # noqa: E402

DECK = Path(__file__).resolve().parent.parent / "benches" / "power.sp"


def block(text):
    start = text.index(".subckt lepfold ")
    end = text.index(".ends lepfold")
    return [line.split() for line in text[start:end].splitlines() if line.strip()]


def test_power_deck_holds_the_metered_top():
    top, _ = pd_split.metered_top()
    assert block(DECK.read_text()) == block(top)


def test_every_meter_is_read():
    _, meters = pd_split.metered_top()
    pattern = r"(?m)^foreach instance (.*)\n.*\n.*vm_\{\$instance\}_(vdd[ad])"
    read = set()
    for names, supply in re.findall(pattern, DECK.read_text()):
        read |= {(name.upper(), supply.upper()) for name in names.split()}
    assert read == set(meters)


def test_a_changed_top_is_caught():
    top, _ = pd_split.metered_top()
    changed = re.sub(r"(?m)^(XC2 .*) coarse_comparator$", r"\1 latch", top)
    assert changed != top
    assert block(DECK.read_text()) != block(changed)
