"""Draw docs/img/model_coldstart.png: the loop model's cold start with the logic, from a model bench run.

The figure is the model's, not the transistors': the bench `model` (sim/model_bench.py) writes the cold start's
waveforms to coldstart/waves.txt in its run folder; this reads them and draws, against time from the reset's
release, the ring's frequency, vint, the band code, and the logic's force, hold and lock flags. It judges
nothing and simulates nothing. A missing or garbled waveform file, or one without the columns it draws, fails.

Usage: python3 docs/plot_coldstart.py RUN_FOLDER [OUT.png] [--title TEXT]
RUN_FOLDER is the bench's folder at a corner, e.g. build/signoff/opphase/spec/model/typ.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RST_RELEASE = 100e-9     # the bench's reset release (sim/model_bench.py)
COLUMNS = ("time", "fghz", "vint", "b0", "b1", "b2", "frc", "hold", "lock")


def load(folder):
    """The cold start's columns, named without v( ), as arrays of one length."""
    path = Path(folder) / "coldstart" / "waves.txt"
    raw = waves.read(path)
    data = {k[2:-1] if k.startswith("v(") and k.endswith(")") else k: np.asarray(v) for k, v in raw.items()}
    missing = [c for c in COLUMNS if c not in data]
    if missing:
        raise waves.WaveError(f"{path}: no column {', '.join(missing)}")
    if len(data["time"]) < 100:
        raise waves.WaveError(f"{path}: {len(data['time'])} rows, too few for a cold start")
    return data


def draw(data, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vlog = float(np.max(data["lock"])) or 1.2
    t = (data["time"] - RST_RELEASE) * 1e6
    band = sum((data[f"b{k}"] > 0.6) * (1 << k) for k in range(3))
    fig, ax = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True, gridspec_kw={"height_ratios": [2, 1.3, 1]})
    ax[0].plot(t, data["fghz"], lw=0.8)
    ax[0].axhline(2.0, color="0.6", lw=0.6, ls="--")
    ax[0].set_ylabel("ring (GHz)")
    ax[0].set_title(title, fontsize=9)
    ax[1].plot(t, data["vint"], lw=0.8, label="vint (V)")
    ax[1].set_ylabel("vint (V)")
    b = ax[1].twinx()
    b.step(t, band, where="post", color="C1", lw=0.8)
    b.set_ylabel("band", color="C1")
    b.set_ylim(-0.5, 7.5)
    for k, (name, label) in enumerate((("frc", "force"), ("hold", "hold"), ("lock", "lock"))):
        ax[2].plot(t, (data[name] > vlog / 2) * 0.8 + 1.0 * k, lw=0.8, label=label)
    ax[2].set_yticks([0.4, 1.4, 2.4], ["force", "hold", "lock"])
    ax[2].set_xlabel("time from the reset's release (us)")
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("out", nargs="?", default=str(ROOT / "docs/img/model_coldstart.png"))
    ap.add_argument("--title", default="loop model, cold start with the logic (model, not transistors)")
    args = ap.parse_args(argv)
    try:
        data = load(args.folder)
    except (waves.WaveError, OSError, ValueError) as error:
        print(f"plot_coldstart: {error}", file=sys.stderr)
        return 1
    draw(data, args.out, args.title)
    print(f"plot_coldstart: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
