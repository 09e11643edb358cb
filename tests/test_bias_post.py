"""The bias bench's power-up figures (benches/bias_post.py): known answers, both directions of approach, a factor of
2 in the time constant, broken input.

The tables are written here, in wrdata's layout (a time and a value for each column), on a 10 ps grid to 110 ns:
the ring's p0 - p5 is sin(phase) with a frequency f0 (1 + a exp(-(t - t0)/tau)) after t0 (f0 (1 + a) before), so
that its frequency is within 0.1% of f0 from t0 + tau ln(|a|/0.001) on; each node is V (1 + b exp(-t/taun)), whose
1 ns windows' means and its settled mean (the last 10 ns) follow in closed form, so the last window outside 0.1% is
computed here from those integrals, not by the post's own averaging.
"""

import math

import numpy as np
import pytest

from sim import blocks

post = blocks.script("benches/bias_post.py")

DT = 10e-12
TEND = 110e-9
F0 = 2.0e9
NODES = post.COLUMNS[1:]


def ring(t, a, tau, t0=5e-9):
    """p0 - p5: sin of the phase of f0 (1 + a exp(-(t - t0)/tau)) after t0, f0 (1 + a) before."""
    tt = np.maximum(t - t0, 0.0)
    # phase = 2 pi f0 [t + a (t0 + tau (1 - exp(-tt/tau)))] : the integral of the frequency, in closed form
    before = np.minimum(t, t0)
    phase = 2 * np.pi * F0 * (t + a * before + a * tau * (1 - np.exp(-tt / tau)))
    return np.sin(phase + 0.1)


def node(t, value, b, taun):
    return value * (1 + b * np.exp(-t / taun))


def write(folder, a=-0.3, tau=5e-9, nodes=None, tstop=TEND, tend=TEND, drop=None, garble=False):
    """A run folder with powerup.txt and powerup_meta.txt; nodes {name: (value, b, taun)}."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, tend + DT / 2, DT)
    cols = {"ring": ring(t, a, tau)}
    nodes = nodes or {}
    for name in NODES:
        value, b, taun = nodes.get(name, (1.0, 0.5, 4e-9))
        cols[name] = node(t, value, b, taun)
    names = [c for c in post.COLUMNS if c != drop]
    data = np.column_stack([x for n in names for x in (t, cols[n])])
    np.savetxt(folder / "powerup.txt", data, fmt="%.12e")
    if garble:
        with open(folder / "powerup.txt", "a") as f:
            f.write("1.0e-07 nan-ish\n")
    (folder / "powerup_meta.txt").write_text(f"tstop {tstop:.6e}\n")
    return folder


def expected_ring_ns(a, tau, t0=5e-9):
    return (t0 + tau * math.log(abs(a) / post.TOL)) * 1e9


def expected_node_ns(b, taun):
    """End of the last 1 ns window whose mean, V (1 + b m_k) with m_k = taun (e^-k/taun - e^-(k+1)/taun) per ns, is
    more than 0.1% off the settled mean V (1 + b m_s), m_s the same closed form over the last 10 ns."""
    w, s = 1e-9, post.SETTLE_NS * 1e-9

    def mean_exp(a, width):
        return taun / width * (math.exp(-a / taun) - math.exp(-(a + width) / taun))

    settled = 1 + b * mean_exp(TEND - s, s)
    last = 0
    for k in range(int(TEND / w)):
        if abs((1 + b * mean_exp(k * w, w)) / settled - 1) > post.TOL:
            last = k + 1
    return float(last)


def test_known_ring_settling(tmp_path):
    figs = post.figures(write(tmp_path / "r", a=-0.3, tau=5e-9))
    # a period is timed at its end, about half a period after the instant its frequency is read at
    assert figs["powerup_ns"] == pytest.approx(expected_ring_ns(-0.3, 5e-9), abs=0.6)
    assert figs["pu_freq_ghz"] == pytest.approx(2.0, rel=1e-6)
    assert abs(figs["pu_drift_ppm"]) < 1


def test_ring_from_above_gives_the_same_time(tmp_path):
    up = post.figures(write(tmp_path / "up", a=+0.3, tau=5e-9))
    dn = post.figures(write(tmp_path / "dn", a=-0.3, tau=5e-9))
    assert up["powerup_ns"] == pytest.approx(dn["powerup_ns"], abs=0.6)


def test_twice_the_time_constant_is_seen(tmp_path):
    one = post.figures(write(tmp_path / "one", a=-0.3, tau=4e-9))
    two = post.figures(write(tmp_path / "two", a=-0.3, tau=8e-9))
    assert one["powerup_ns"] == pytest.approx(expected_ring_ns(-0.3, 4e-9), abs=0.6)
    assert two["powerup_ns"] == pytest.approx(expected_ring_ns(-0.3, 8e-9), abs=0.6)


def test_known_node_times_both_directions_and_signs(tmp_path):
    nodes = {"vbcs": (0.96, -0.8, 4e-9), "vrefsw": (2.1, 0.2, 3e-9), "itail": (100e-6, -1.0, 6e-9),
             "iv2i": (-20e-6, -1.0, 8e-9), "vcm": (0.6, 0.5, 12e-9)}
    figs = post.figures(write(tmp_path / "n", nodes=nodes))
    for name, (_, b, taun) in nodes.items():
        assert figs[f"pu_{name}_ns"] == expected_node_ns(b, taun), name
    # twice the time constant: a later window, about taun ln 2 further on per e-fold of error
    assert figs["pu_iv2i_ns"] > figs["pu_itail_ns"] > figs["pu_vbcs_ns"]


def test_broken_input_fails(tmp_path):
    with pytest.raises(post.PowerupError, match="missing or empty"):
        post.figures(tmp_path / "none")
    with pytest.raises(post.PowerupError, match="short of the run"):
        post.figures(write(tmp_path / "short", tend=80e-9))
    with pytest.raises(post.PowerupError, match="columns"):
        post.figures(write(tmp_path / "col", drop="vpg"))
    with pytest.raises(post.PowerupError, match="garbled"):
        post.figures(write(tmp_path / "garble", garble=True))
    # a ring that has not settled by the run's end
    with pytest.raises(post.PowerupError, match="not settled|drifts"):
        post.figures(write(tmp_path / "slow", a=-0.3, tau=30e-9))


def test_main_exits_nonzero_on_a_broken_run(tmp_path, capsys):
    assert post.main(["bias_post.py", str(tmp_path / "nothing")]) == 1
    assert "bias_post:" in capsys.readouterr().err
    assert post.main(["bias_post.py", str(write(tmp_path / "ok"))]) == 0
    out = capsys.readouterr().out
    for name in ["powerup_ns", "pu_freq_ghz", "pu_drift_ppm"] + [f"pu_{n}_ns" for n in NODES]:
        assert f"{name} = " in out
