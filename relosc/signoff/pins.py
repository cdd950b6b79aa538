"""Pin check: the kit's LVS deck does not enforce the schematic's pins (an extra or a
missing schematic pin still passes), so the pins are compared here: every schematic pin is
a port of the extracted top cell (a label on its net; the deck itself fails a label on the
wrong net), and the extracted cell has no other port.
"""
import re
from pathlib import Path


def extracted_ports(cir: Path, top: str) -> list[str]:
    """Port names of the top subcircuit of an extracted netlist (continuation lines joined)."""
    lines, text = [], Path(cir).read_text()
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        t = ln.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1].lower() == top.lower():
            return [re.sub(r"^\\", "", p) for p in t[2:] if "=" not in p]
    raise ValueError(f"{cir}: no .SUBCKT {top}")


def compare(schematic_pins: list[str], ports: list[str]) -> dict:
    s = {p.lower() for p in schematic_pins}
    e = {p.lower() for p in ports}
    return {"ok": s == e, "missing": sorted(s - e), "extra": sorted(e - s)}
