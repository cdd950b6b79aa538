"""Deliberate test bug: one MOS W in the op-amp's CDL times (1 + 2e-6), just past LVS's size
tolerance.

Breaks the LVS match of the op-amp: the input-pair device Mmin1's w in a copy of the
generated opamp.cdl is multiplied by 1 + 2e-6. The kit's deck sets no tolerance of its own
for MOS sizes, so KLayout's default relative tolerance of 1e-6 applies and this w no longer
matches the drawn one (x (1 + 5e-7) still would: tests/test_lvs_gate.py). Caught by
relosc.signoff.flow.run_lvs: 'ok' is False.
"""
import re
from pathlib import Path

DEVICE = "Mmin1"
FACTOR = 1 + 2e-6


def apply(path) -> None:
    """Edit the CDL at `path` (a copy) in place: DEVICE's w=<um>u times FACTOR."""
    path = Path(path)
    text = path.read_text()
    m = re.search(rf"^{DEVICE} .*? w=([\d.]+)u", text, flags=re.M)
    if not m:
        raise ValueError(f"{path}: no {DEVICE} line with w=<um>u")
    path.write_text(text[:m.start(1)] + f"{float(m.group(1)) * FACTOR:.12g}" + text[m.end(1):])
