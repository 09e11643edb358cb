"""Writes v2i_noise.txt beside this file: the known case of tests/test_v2i_noise_post.py (generated; run
`python3 tests/cases/v2i_noise_known/make_case.py` to write it again).

A noise file in the form that benches/v2i_noise.sp's wrdata writes (a frequency column before each value, names
with spaces and a repeated generator name as ngspice writes them, 1e-30 where a source is silent), made for these
tests from closed forms: a flat transimpedance of 2 kOhm from the control current to the output node,
v2i_prop's XRc white at 0.6 pA/rtHz, v2i_int's XMPo a flicker of 0.4 pA/rtHz at 1 MHz, the ring's XQd white at
0.8 pA/rtHz, and ictl_dc 75 uA. 101 points from 1 kHz to 100 MHz, 20 a decade.
"""

from pathlib import Path

import numpy as np

Z = 2e3                     # transimpedance (Ohm)
QUIET = 1e-30
ICTL = 75e-6


def columns(f):
    """[(name, values)] of the file at frequencies f (Hz), in the deck's order."""
    flick = 0.4e-12 * np.sqrt(1e6 / f) * Z
    white_rc = np.full_like(f, 0.6e-12 * Z)
    white_qd = np.full_like(f, 0.8e-12 * Z)
    quiet = np.full_like(f, QUIET)
    total = np.sqrt(flick ** 2 + white_rc ** 2 + white_qd ** 2)
    return [("inoise_spectrum", total / Z),
            ("onoise_n.xvi.xmpo.nsg13_hv_pmos", flick),
            ("onoise_n.xvi.xmpo.nsg13_hv_pmos_flicker", flick),
            ("onoise_n.xvi.xmpo.nsg13_hv_pmos_flicker", quiet),
            ("onoise_n.xvi.xmpo.nsg13_hv_pmos_idid", quiet),
            ("onoise_n.xvp.xrc.nr1", white_rc),
            ("onoise_n.xvp.xrc.nr1_body 1/f noise", quiet),
            ("onoise_n.xvp.xrc.nr1_body thermal noise", white_rc),
            ("onoise_q.xr.xqd.qnpn13g2", white_qd),
            ("onoise_q.xr.xqd.qnpn13g2_ic", white_qd),
            ("onoise_spectrum", total),
            ("ictl_dc", np.full_like(f, ICTL))]


def text():
    f = np.logspace(3, 8, 101)
    cols = columns(f)
    names = ["frequency", "frequency"] + [n for n, _ in cols]
    # each name in 18 places, or followed by one space where it is longer; the last one in 17
    head = "".join(f"{n:<18s}" if len(n) < 18 else f"{n} " for n in names)[:-1]
    rows = [" " + "  ".join(f"{x:.10e}" for x in [f[i], f[i]] + [v[i] for _, v in cols])
            for i in range(len(f))]
    return head + "\n" + "\n".join(rows) + "\n"


if __name__ == "__main__":
    (Path(__file__).parent / "v2i_noise.txt").write_text(text())
