"""The feedback divider's stage delays from the divider chain's waveforms (sim/divchain.sp).

The deck writes divchain.txt with time and five signals: xin (the stand-in's pair, ip - in), x1 and x2 (the two
cml_div2 outputs, differential), xc (cml2cmos's output) and xfb (div5's output). A stage's delay is the mean,
over its window, of each output edge less the input edge just before it: for the CML stages and cml2cmos any
output crossing against any input crossing (a divide-by-2 changes on one input edge of each period, and the
edge just before is that one when the stage is faster than half its input period, as every stage here is by
several times: tens of ps against 250 ps for the first); for div5 rising output edges against rising clock
edges. Delays that spread by more than SPREAD of the input's half period (an output not locked to its input)
are refused, as are a file that is missing or garbled and a stage with fewer than four edges in its window
(ChainError).
"""

import numpy as np

from model import waves


SPREAD = 0.1
WINDOW_CML = (40e-9, 60e-9)
WINDOW_DIV5 = (15e-9, 60e-9)


class ChainError(ValueError):
    """A divider waveform that a stage delay can't be taken from."""


def stage_delay(t, x_in, x_out, level_in, level_out, edge_in="both", edge_out="both", window=WINDOW_CML):
    """(mean delay, input half period) of one stage: output edges in the window less the input edge before each."""
    ti = waves.crossings(t, x_in, level_in, edge_in)
    to = waves.crossings(t, x_out, level_out, edge_out)
    to = to[(to >= window[0]) & (to <= window[1])]
    if len(ti) < 4 or len(to) < 4:
        raise ChainError(f"a stage has {len(to)} output and {len(ti)} input edges in the window, fewer than four")
    k = np.searchsorted(ti, to) - 1
    if np.any(k < 0):
        raise ChainError("an output edge has no input edge before it")
    d = to - ti[k]
    step = np.median(np.diff(ti))
    half = (step if edge_in != "both" else 2 * step) / 2
    if np.ptp(d) > SPREAD * half:
        raise ChainError(f"a stage's delays spread by {np.ptp(d) * 1e12:.4g} ps: its output is not locked to its input")
    return float(np.mean(d)), float(half)


def delays(path, vdd):
    """{name: value} figures of the chain: dly_d2a_ps, dly_d2b_ps, dly_c2c_ps, dly_d5_ps, div5_duty_pct."""
    data = waves.read(path)
    names = ["time", "xin", "x1", "x2", "xc", "xfb"]
    if list(data) != names:
        raise ChainError(f"{path}: the columns are {' '.join(names)}, not {' '.join(data)}")
    t = data["time"]
    out = {"dly_d2a_ps": stage_delay(t, data["xin"], data["x1"], 0.0, 0.0)[0] * 1e12,
           "dly_d2b_ps": stage_delay(t, data["x1"], data["x2"], 0.0, 0.0)[0] * 1e12,
           "dly_c2c_ps": stage_delay(t, data["x2"], data["xc"], 0.0, vdd / 2)[0] * 1e12,
           "dly_d5_ps": stage_delay(t, data["xc"], data["xfb"], vdd / 2, vdd / 2, "rise", "rise",
                                    WINDOW_DIV5)[0] * 1e12}
    sel = (t >= 20e-9)
    highs, lows = waves.pulses(t[sel], data["xfb"][sel], vdd / 2)
    if len(highs) < 2 or len(lows) < 2:
        raise ChainError(f"{path}: div5's output has fewer than two whole pulses after 20 ns")
    out["div5_duty_pct"] = float(100 * np.mean(highs) / (np.mean(highs) + np.mean(lows)))
    return out
