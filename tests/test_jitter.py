"""model/jitter.py: the ISF's closed forms against a simulated phase integrator, the loop's transfer functions
against the loop's state equations solved at each frequency, the band's integral, and inputs that must fail.

Every expected value here is computed another way than the code computes it: a time-domain run of
dphi/dt = h(t) i(t) with a seeded noise, the state-space form of model/loop_design.py's state matrix, or a
closed-form integral worked for these tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import jitter, loop_design  # noqa: E402

# a loop near the design's (model/loop_design.py's design() at the ring's typical gains)
P = loop_design.design(790e6, 263e6, 21e-6, 48e-6)


def _isf(t, f0, a, b, c):
    return a + b * np.sin(2 * math.pi * f0 * t) + c * np.cos(4 * math.pi * f0 * t + 0.3)


def test_a_white_current_through_a_known_isf_gives_the_rms_closed_form():
    f0, dt, n = 1.0, 1.0 / 32, 2 ** 21
    a, b, c = 0.4, 1.5, -0.8                       # <h^2> = a^2 + b^2/2 + c^2/2 = 1.605, <h> = 0.4
    s_i = 2.0e-3                                   # single-sided density of the current
    rng = np.random.default_rng(12)
    t = np.arange(n) * dt
    i = rng.normal(0.0, math.sqrt(s_i / (2 * dt)), n)
    rate = _isf(t, f0, a, b, c) * i                # dphi/dt
    phi = np.cumsum(rate) * dt
    fw, s_rate = signal.welch(rate, fs=1 / dt, nperseg=2 ** 15)
    low = (fw > 2e-3) & (fw < 0.1)
    h2 = a * a + b * b / 2 + c * c / 2
    # the cycle-averaged level of h i below the ring's frequency, and the phase's density from it
    assert np.mean(s_rate[low]) == pytest.approx(h2 * s_i, rel=0.03)
    fp, s_phi = signal.welch(phi, fs=1 / dt, nperseg=2 ** 15)
    band = (fp > 5e-3) & (fp < 0.05)
    want = jitter.ring_phase(fp[band], h2, a, s_i)
    assert np.median(s_phi[band] / want) == pytest.approx(1.0, rel=0.1)
    # the mean alone (a stationary ISF of value <h>) would be 16 times too low
    assert h2 / a ** 2 > 10


def test_a_slow_current_is_upconverted_by_the_isfs_mean_not_its_rms():
    f0, dt, n = 1.0, 1.0 / 64, 2 ** 18
    fm, amp = 1.0 / 512, 3.0e-2
    t = np.arange(n) * dt
    for a in (0.4, -0.25):
        h = _isf(t, f0, a, 1.5, -0.8)
        phi = np.cumsum(h * amp * np.cos(2 * math.pi * fm * t)) * dt
        phi -= np.mean(phi)
        # the tone's amplitude in phi, by least squares at fm
        basis = np.column_stack([np.sin(2 * math.pi * fm * t), np.cos(2 * math.pi * fm * t), np.ones(n)])
        coef, *_ = np.linalg.lstsq(basis, phi, rcond=None)
        got = math.hypot(coef[0], coef[1])
        # the closed form: S_phi = <h>^2 S_fl / (2 pi f)^2, for a tone of power amp^2 / 2
        want = math.sqrt(2 * float(jitter.ring_phase(fm, 1.605, a, 0.0, amp ** 2 / 2)))
        assert got == pytest.approx(want, rel=0.02)


def test_an_isf_whose_mean_square_is_below_its_means_square_is_refused():
    with pytest.raises(jitter.JitterError, match="mean square"):
        jitter.ring_phase([1e6], 0.1, 0.5, 1e-24)


def _state_space(kind, p, f):
    """|C (j w - A)^-1 B|^2 from the loop's state equations (state: error at the PFD in s, ring offset from vint
    in Hz, vprop - vcm in V; output the error, which is the output's timing with the reference still)."""
    a = loop_design._state_matrix(p)
    f0 = p["n"] * loop_design.F_REF
    b = {"freq": np.array([-1 / f0, 0.0, 0.0]),
         "int_current": np.array([0.0, p["k_int"] / p["c_int"], 0.0]),
         "prop_current": np.array([0.0, 0.0, 1 / p["c_p"]])}[kind]
    out = []
    for fk in f:
        x = np.linalg.solve(2j * math.pi * fk * np.eye(3) - a, b)
        out.append(abs(x[0]) ** 2)
    return np.array(out)


@pytest.mark.parametrize("kind", ["freq", "int_current", "prop_current"])
def test_each_loop_source_follows_the_loops_state_equations(kind):
    f = np.logspace(4, math.log10(50e6), 37)
    got = jitter.timing_gain(f, kind, P)
    want = _state_space(kind, P, f)
    assert np.allclose(got, want, rtol=1e-6)


def _timing_disturbance(p, f):
    """From the loop's state equations: H = s e1' (sI - A)^-1 e1, what the output keeps of a timing disturbance d at
    fb (it enters the error at the PFD as s d); a reference's timing reaches the output as 1 - H."""
    a = loop_design._state_matrix(p)
    out = []
    for fk in f:
        s = 2j * math.pi * fk
        out.append(s * np.linalg.solve(s * np.eye(3) - a, np.array([1.0, 0.0, 0.0]))[0])
    return np.array(out)


def test_the_reference_is_low_passed_and_the_ring_high_passed_by_the_loop():
    f = np.logspace(4, math.log10(50e6), 37)
    h = _timing_disturbance(P, f)
    ref = jitter.timing_gain(f, "ref_timing", P)
    assert np.allclose(ref, np.abs(1 - h) ** 2, rtol=1e-6)
    assert ref[0] == pytest.approx(1.0, abs=1e-3) and ref[-1] < 0.01
    ring = jitter.timing_gain(f, "phase", P) * (2 * math.pi * 2.0e9) ** 2
    assert np.allclose(ring, np.abs(h) ** 2, rtol=1e-6)
    assert ring[-1] == pytest.approx(1.0, rel=0.02) and ring[0] < 1e-4
    # a frequency source of density S_f is the phase source S_f / f^2
    assert np.allclose(jitter.timing_gain(f, "freq", P) * 1.0,
                       jitter.timing_gain(f, "phase", P) / f ** 2, rtol=1e-9)


def test_the_integral_pump_noise_is_the_reference_form_over_its_gain_with_the_integral_path_alone():
    # with the proportional path off, cp_int's current noise reaches the output as the reference's timing does,
    # scaled by the pump's charge per second of error, I_int F_REF
    q = dict(P, i_prop=0.0)
    f = np.logspace(4, 7, 13)
    got = jitter.timing_gain(f, "int_current", q) * (q["i_int"] * loop_design.F_REF) ** 2
    assert np.allclose(got, jitter.timing_gain(f, "ref_timing", q), rtol=1e-9)


def test_a_flat_density_integrates_to_its_closed_form_over_the_band():
    f = jitter.grid()
    assert jitter.rj_ps(f, np.full_like(f, 1e-30)) == pytest.approx(math.sqrt(1e-30 * (50e6 - 1e4)) * 1e12,
                                                                    rel=1e-6)
    # a 1/f^2 density: integral of A / f^2 from f1 to f2 is A (1/f1 - 1/f2)
    assert jitter.rj_ps(f, 1e-20 / f ** 2) == pytest.approx(math.sqrt(1e-20 * (1e-4 - 2e-8)) * 1e12, rel=1e-4)


def test_independent_edges_of_one_ps_give_one_ps_over_half_the_reference():
    dens = jitter.edge_density(1e-12)
    assert dens * loop_design.F_REF / 2 == pytest.approx(1e-24, rel=1e-12)


def test_a_resistors_current_noise_is_4kt_over_r():
    assert jitter.resistor_current(1e3) == pytest.approx(1.6567e-23, rel=1e-3)
    with pytest.raises(jitter.JitterError):
        jitter.resistor_current(0.0)


def test_the_budget_adds_its_sources_in_power_and_ranks_them():
    b = jitter.Budget(P)
    ring_hz = 1e4                                   # Hz^2/Hz of frequency noise
    b.add("a", "ring", "freq", ring_hz)
    b.add("b", "ring", "freq", 4 * ring_hz)
    b.add("c", "ref", "ref_timing", jitter.edge_density(0.1e-12))
    one = jitter.rj_ps(b.f, ring_hz * jitter.timing_gain(b.f, "freq", P))
    groups = b.by_group()
    assert groups["ring"][0] == pytest.approx(one * math.sqrt(5), rel=1e-9)
    assert [row[0] for row in b.by_source()][:2] == ["b", "a"]
    assert b.rj_ps() == pytest.approx(math.hypot(groups["ring"][0], groups["ref"][0]), rel=1e-9)


@pytest.mark.parametrize("freq, dens, what", [
    ([1e3, 1e8], [1e-24, -1e-24], "negative"),
    ([1e3, 1e8], [1e-24, float("nan")], "negative or not finite"),
    ([2e4, 1e8], [1e-24, 1e-24], "spans"),
    ([1e3, 1e6], [1e-24, 1e-24], "spans"),
    ([1e8, 1e3], [1e-24, 1e-24], "rising"),
    ([1e3], [1e-24], "two or more"),
])
def test_a_garbled_or_short_spectrum_fails(freq, dens, what):
    with pytest.raises(jitter.JitterError, match=what):
        jitter.on_grid(jitter.grid(), freq, dens)


def test_an_unknown_source_kind_or_a_bad_density_fails():
    with pytest.raises(jitter.JitterError, match="kind"):
        jitter.timing_gain([1e6], "voltage", P)
    b = jitter.Budget(P)
    with pytest.raises(jitter.JitterError, match="negative"):
        b.add("x", "ring", "freq", -1.0)
    with pytest.raises(jitter.JitterError, match="no source"):
        jitter.Budget(P).rj_ps()
