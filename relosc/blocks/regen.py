"""Netlists for a given Design.

Every generator takes the Design and reads its sizes from relosc.sizing.devices(d).
`spice_for(d)` writes build/netlist/<tag>/ once per design (`nominal` for Design(), else
the fields that differ from it).
"""
import dataclasses
from pathlib import Path

from relosc.sizing import Design

BUILD = Path(__file__).resolve().parents[2] / "build" / "netlist"


def tag(d: Design) -> str:
    base = Design()
    diffs = [f"{f.name}={getattr(d, f.name):g}" for f in dataclasses.fields(Design)
             if getattr(d, f.name) != getattr(base, f.name)]
    return "nominal" if not diffs else "_".join(diffs)


def write_for(d: Design) -> dict:
    """Write SPICE and CDL of design d into build/netlist/<tag>/; return their paths."""
    from relosc.blocks import top
    return top.write_netlists(BUILD / tag(d), d)


_DONE: dict = {}


def spice_for(d: Design) -> Path:
    if d not in _DONE:
        _DONE[d] = write_for(d)
    return _DONE[d]["spice"]


def main() -> None:
    for d in (Design(),):
        p = write_for(d)
        print(f"{tag(d):28s} {p['spice']}  {p['cdl']}")


if __name__ == "__main__":
    main()
