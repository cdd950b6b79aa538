"""Checks that the tools and kit files a flow step needs are present.

Every entry point calls `require(...)` first and stops with one message that names
everything missing, instead of failing later inside a simulator or a deck.
"""
import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"


class SetupError(RuntimeError):
    """The machine lacks a tool, variable or kit file the flow needs."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: export PDK_ROOT=/path/holding/ihp-sg13g2")
    return Path(root)


def kit_dir() -> Path:
    return pdk_root() / KIT


def ngspice_models_dir() -> Path:
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def spiceinit_path() -> Path:
    return kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"


def klayout_tech_dir() -> Path:
    return kit_dir() / "libs.tech" / "klayout"


NEEDS = {
    "ngspice": lambda: [spiceinit_path(), ngspice_models_dir() / "cornerMOSlv.lib",
                        ngspice_models_dir() / "cornerRES.lib", ngspice_models_dir() / "cornerCAP.lib",
                        kit_dir() / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"],
    "klayout": lambda: [klayout_tech_dir() / "tech" / "drc" / "run_drc.py",
                        klayout_tech_dir() / "tech" / "lvs" / "run_lvs.py"],
}


def missing(tools=("ngspice",)) -> list[str]:
    """Everything absent for the given tools, as human-readable lines."""
    out = []
    try:
        pdk_root()
    except SetupError as e:
        return [str(e)]
    if not kit_dir().is_dir():
        return [f"kit not found: {kit_dir()} (PDK_ROOT={pdk_root()})"]
    for tool in tools:
        if shutil.which(tool) is None:
            out.append(f"program '{tool}' not on PATH")
        for f in NEEDS.get(tool, lambda: [])():
            if not f.exists():
                out.append(f"kit file missing: {f}")
    return out


def require(tools=("ngspice",)) -> None:
    """Raise SetupError naming every missing tool or kit file."""
    gone = missing(tools)
    if gone:
        raise SetupError("relosc cannot run here:\n  " + "\n  ".join(gone))


def main() -> int:
    gone = missing(("ngspice", "klayout"))
    if gone:
        print("relosc set-up check FAILED:\n  " + "\n  ".join(gone))
        return 1
    print(f"relosc set-up check ok: PDK_ROOT={pdk_root()}, ngspice and klayout found")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
