"""Deliberate test bug: inp and inm swapped in the op-amp CDL's .SUBCKT line.

Breaks the op-amp's interface: in a copy of the generated opamp.cdl the ports inp and inm
change places in the `.SUBCKT opamp ...` line (the devices are untouched). The kit's deck
attaches nets by name and still matches, but a parent that instantiates the cell by position
would wire its inputs the wrong way round. Caught by relosc.signoff.flow.run_lvs's port-order
check against the block's interface: 'ok' is False.
"""
import re
from pathlib import Path

CELL = "opamp"
SWAP = ("inp", "inm")


def apply(path) -> None:
    """Edit the CDL at `path` (a copy) in place: the two SWAP ports exchanged in CELL's .SUBCKT line."""
    path = Path(path)
    text = path.read_text()
    head = re.search(rf"^\.SUBCKT {CELL} (.*)$", text, flags=re.M)
    if not head:
        raise ValueError(f"{path}: no .SUBCKT {CELL} line")
    ports = head.group(1).split()
    if not set(SWAP) <= set(ports):
        raise ValueError(f"{path}: .SUBCKT {CELL} has no {' and '.join(SWAP)} ({ports})")
    i, j = ports.index(SWAP[0]), ports.index(SWAP[1])
    ports[i], ports[j] = ports[j], ports[i]
    path.write_text(text[:head.start(1)] + " ".join(ports) + text[head.end(1):])
