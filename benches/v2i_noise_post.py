"""The control path's jitter from the v2i_noise bench: .noise current at ictl, through the ring's gain and the loop.

The deck writes v2i_noise.txt: ngspice's noise1 plot (wrdata, one header line of names, one row a frequency),
with the input-referred spectrum inoise_spectrum (A/rtHz: the current at ictl that makes the output noise),
the output spectrum onoise_spectrum (V/rtHz at ictl), every device's output noise onoise_<dev> (V/rtHz) with
its generators onoise_<dev>_<generator>, and ictl_dc (the operating point's ictl, A). Some generator names hold
spaces ("body thermal noise"): a header word that does not start a vector name continues the one before.

Per device, the current noise at ictl is S_i = (onoise_dev / |Z|)^2 with |Z| = onoise/inoise, the same
transimpedance for every source. Devices are grouped by their instance in the deck (the leading x... parts of
the name: xvp.xrc is v2i_prop's XRc); the control path is the V-to-Is and the bias block (xvi, xvp, xb), the
ring's own tail mirror (xr) is printed apart. The conversion, single-sided throughout:

    S_f(f)      = K^2 S_i(f)                      K = df/dictl = 2.0 GHz / ictl_dc (the ring's f taken as
                                                   proportional to ictl, as the interface's gains assume)
    S_phi(f)    = S_f / f^2                       free-running phase noise, rad^2/Hz
    S_phi,out   = S_phi |1 - H(j 2 pi f)|^2 = S_phi / |1 + G|^2, G the open loop of model/loop_design.py at
                  the design values in benches/loop_values.inc
    rj          = sqrt(integral of S_phi,out over 10 kHz .. 50 MHz) / (2 pi 2.0 GHz)

An estimate from .noise at one operating point, not a simulated jitter. Prints ctl_rj_ps and its parts.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop_design as L  # noqa: E402
from model.waves import WaveError  # noqa: E402

F_OUT = 2.0e9
F_LO, F_HI = 1e4, 50e6
CONTROL = ("xvi", "xvp", "xb")
RING = ("xr",)
BLOCKS = {"xvi": "v2i_int", "xvp": "v2i_prop", "xb": "bias", "xr": "ring"}
OFFSETS = (1e4, 1e5, 1e6, 1e7)


def read_noise(path):
    """(frequency, {vector name: column}, ictl_dc) of a v2i_noise.txt; raises WaveError on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such noise file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 12:
        raise WaveError(f"{path}: fewer than ten frequencies")
    names = []
    for word in lines[0].split():
        if word.startswith(("onoise_", "inoise_")) or word in ("frequency", "ictl_dc") or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    if names[0] != "frequency":
        raise WaveError(f"{path}: the first column is not the frequency")
    widths = {len(line.split()) for line in lines[1:]}
    if widths != {len(names)}:
        raise WaveError(f"{path}: a row's width is not the header's {len(names)} names")
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: a value is not a number ({error})") from None
    if not np.isfinite(rows).all():
        raise WaveError(f"{path}: a value is not finite")
    freq = rows[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise WaveError(f"{path}: the frequencies are not positive and rising")
    cols = {}
    for k, name in enumerate(names[1:], start=1):
        cols.setdefault(name, rows[:, k])
    for need in ("inoise_spectrum", "onoise_spectrum", "ictl_dc"):
        if need not in cols:
            raise WaveError(f"{path}: no {need} column")
    if np.any(cols["inoise_spectrum"] <= 0) or np.any(cols["onoise_spectrum"] <= 0):
        raise WaveError(f"{path}: a noise spectrum is not positive")
    ictl = float(np.median(cols["ictl_dc"]))
    if not ictl > 0:
        raise WaveError(f"{path}: ictl_dc is not a positive current")
    return freq, cols, ictl


def device_totals(names):
    """The device vectors among the onoise_ names: those that are not a generator (NAME_generator) of another."""
    devs = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    return [n for n in devs if not any(n != m and n.startswith(m + "_") for m in devs)]


def instance(name):
    """The deck's instance of a device vector: onoise_n.xvp.xrc.nr1 -> xvp.xrc (the leading x... parts)."""
    parts = name[len("onoise_"):].split(".")[1:]
    kept = []
    for part in parts:
        if not part.startswith("x"):
            break
        kept.append(part)
    if not kept:
        raise WaveError(f"{name}: no instance of the deck in the device's name")
    return ".".join(kept)


def current_spectra(freq, cols):
    """({instance: S_i in A^2/Hz}, total S_i): each device's current noise at ictl, summed over its generators."""
    z = cols["onoise_spectrum"] / cols["inoise_spectrum"]
    totals = device_totals(cols)
    if not totals:
        raise WaveError("no device noise vectors")
    out = {}
    for name in totals:
        key = instance(name)
        out[key] = out.get(key, 0.0) + (cols[name] / z) ** 2
    total = cols["inoise_spectrum"] ** 2
    summed = sum(out.values())
    if np.max(np.abs(summed / total - 1)) > 0.01:
        raise WaveError("the devices' noise does not add up to the total (a column is missing or garbled)")
    return out, total


def loop_values(path=ROOT / "benches/loop_values.inc"):
    """The loop's design values that the decks use, under model/loop_design.py's names."""
    text = Path(path).read_text()
    names = {"kint": "k_int", "kprop": "k_prop", "iint": "i_int", "iprop": "i_prop", "rp": "r", "cint": "c_int",
             "cp": "c_p"}
    p = {"n": L.N}
    for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text):
        if name in names:
            p[names[name]] = float(value)
    if len(p) != len(names) + 1:
        raise ValueError(f"{path} lacks a loop value")
    return p


def jitter_ps(freq, s_i, k_hz_per_a, p, f_lo=F_LO, f_hi=F_HI, f_out=F_OUT, points=4000):
    """rms jitter (ps) of a current noise S_i(freq) (A^2/Hz) at ictl, through gain K and the locked loop p."""
    freq, s_i = np.asarray(freq, float), np.asarray(s_i, float)
    if freq[0] > f_lo or freq[-1] < f_hi:
        raise WaveError(f"the noise spans {freq[0]:g} to {freq[-1]:g} Hz, not {f_lo:g} to {f_hi:g}")
    if np.any(s_i < 0) or not np.all(np.isfinite(s_i)):
        raise WaveError("a current noise density is negative or not finite")
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    s = np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(s_i, 1e-300))))
    suppress = np.abs(1.0 / (1.0 + L.open_loop(2j * math.pi * f, p))) ** 2
    s_phi = k_hz_per_a ** 2 * s / f ** 2 * suppress
    var = float(np.sum((s_phi[1:] + s_phi[:-1]) * np.diff(f)) / 2)
    return math.sqrt(var) / (2 * math.pi * f_out) * 1e12


def estimate(run_dir, p=None):
    """The figures of a run folder's v2i_noise.txt: a dict of figures and a list of the largest sources."""
    freq, cols, ictl = read_noise(Path(run_dir) / "v2i_noise.txt")
    p = loop_values() if p is None else p
    k = F_OUT / ictl
    spectra, total = current_spectra(freq, cols)
    jit = {name: jitter_ps(freq, s, k, p) for name, s in spectra.items()}

    def group(prefixes):
        return sum((s for name, s in spectra.items() if name.split(".")[0] in prefixes), np.zeros_like(freq))

    ctl = group(CONTROL)
    ring = group(RING)
    ctl_rj = jitter_ps(freq, ctl, k, p)
    figures = {"ctl_rj_ps": ctl_rj, "ring_mirror_rj_ps": jitter_ps(freq, ring, k, p),
               "ictl_total_rj_ps": jitter_ps(freq, total, k, p), "k_ghz_per_ma": k * 1e-12}
    for prefix in CONTROL:
        figures[f"{BLOCKS[prefix]}_rj_ps"] = jitter_ps(freq, group((prefix,)), k, p)
    for f0 in OFFSETS:
        figures[f"ctl_pa_{_offset_name(f0)}"] = math.sqrt(_at(freq, ctl, f0)) * 1e12
    ranked = sorted((name for name in spectra if name.split(".")[0] in CONTROL), key=lambda n: -jit[n])
    if ctl_rj <= 0:
        raise WaveError("the control path has no noise")
    top = []
    for rank, name in enumerate(ranked[:3], start=1):
        share = 100 * jit[name] ** 2 / ctl_rj ** 2
        figures[f"top{rank}_pct"] = share
        top.append((name, jit[name], share, [math.sqrt(_at(freq, spectra[name], f0)) * 1e12 for f0 in OFFSETS]))
    others = [(name, jit[name], 100 * jit[name] ** 2 / ctl_rj ** 2,
               [math.sqrt(_at(freq, spectra[name], f0)) * 1e12 for f0 in OFFSETS]) for name in ranked[3:10]]
    return figures, top, others


def _at(freq, s, f0):
    return float(np.exp(np.interp(math.log(f0), np.log(freq), np.log(np.maximum(s, 1e-300)))))


def _offset_name(f0):
    return {1e4: "10khz", 1e5: "100khz", 1e6: "1mhz", 1e7: "10mhz"}[f0]


def _label(name):
    block, _, dev = name.partition(".")
    return f"{BLOCKS.get(block, block)}.{dev}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("v2i_noise_post: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        figures, top, others = estimate(run_dir)
    except (WaveError, ValueError) as error:
        print(f"v2i_noise_post: {error}", file=sys.stderr)
        return 1
    print("control path jitter, an estimate from .noise (not a simulated jitter): 10 kHz to 50 MHz, through the"
          " locked loop's 1 - H, K = 2.0 GHz / ictl")
    print("largest sources (share of the control path's jitter power; current noise at ictl in pA/rtHz at 10 kHz,"
          " 100 kHz, 1 MHz, 10 MHz):")
    for rank, (name, rj, share, dens) in enumerate(top + others, start=1):
        print(f"  {rank:2d}. {_label(name):18s} {rj:6.3f} ps  {share:5.1f} %   "
              + "  ".join(f"{d:7.3f}" for d in dens))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
