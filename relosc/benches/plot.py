"""One steady-state CLK50 period of the block as a PNG: C1 (X and OUT), PHI1, PHI2, CLK50, PULSE.

`python -m relosc.benches.plot [--out build/plot/period.png]`
"""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from relosc.benches import common as cm  # noqa: E402
from relosc.sizing import Design  # noqa: E402

SIGNALS = [("v(xdut.x)", "X (C1 top, virtual ground)"), ("v(xdut.out)", "OUT (op-amp, C1 bottom)"),
           ("v(xdut.phi1)", "PHI1"), ("v(xdut.phi2)", "PHI2"), ("v(clk50)", "CLK50"), ("v(pulse)", "PULSE")]


def period_waves(d: Design = Design(), c: cm.Cond = cm.TYP) -> dict:
    t_stop = cm.T_SETTLE_S + 2.3 / d.f_out_hz
    deck = cm.deck(f"relosc one period, {c}", d, c, f"pwl(0 0 10u {c.vdd_v})", f"tran 50n {t_stop:g}",
                   [s for s, _ in SIGNALS], "plot")
    return cm.run(deck, "plot")


def plot_png(path: Path, d: Design = Design(), c: cm.Cond = cm.TYP) -> Path:
    w = period_waves(d, c)
    t = w["time"]
    up = cm.edges_after(t, w["v(clk50)"], c.vdd_v / 2, cm.T_SETTLE_S, True, 2, "CLK50")
    m = (t >= up[0] - 1e-6) & (t <= up[1] + 1e-6)
    fig, axes = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=(9, 10))
    for ax, (sig, label) in zip(axes, SIGNALS):
        ax.plot((t[m] - up[0]) * 1e6, w[sig][m], lw=1)
        ax.set_ylabel("V")
        ax.set_title(label, fontsize=9, loc="left")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time from a CLK50 rising edge (us)")
    fig.suptitle(f"relosc, one CLK50 period ({c.mos}, {c.temp_c:g} C, {c.vdd_v:g} V, code {c.code})")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=cm.BUILD / "plot" / "period.png")
    a = ap.parse_args(argv)
    print(f"wrote {plot_png(a.out)}")


if __name__ == "__main__":
    main()
