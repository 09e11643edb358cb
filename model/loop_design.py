"""The loop's design equations: from the targets and the ring's measured gains to the pump currents and filter.

Phase-domain model of the dual-path charge-pump loop (continuous time; the reference runs 50 times the bandwidth):

    G(s) = (1 / (N s)) * [ I_int K_int / (s C_int)  +  I_prop R K_prop / (1 + s R C_p) ]

where the pumps' average current is I * (phase error) / (2 pi), K_int and K_prop are the ring's frequency gains
(Hz/V) from vint and from vprop - vcm, and N = 20. With the ripple pole left out:

    crossover   w_c = I_prop R K_prop / N                         (rad/s)
    zero        w_z = I_int K_int / (C_int I_prop R K_prop)       (rad/s)
    ripple pole w_p = 1 / (R C_p)

The closed loop from reference phase to divided phase is H = G / (1 + G). The design puts w_z at w_c / ALPHA and
w_p at BETA * w_c, then scales w_c until the closed loop's -3 dB bandwidth is the target, and reports the peaking.
Run as a script, it prints the chosen values for the measured gains given on its command line.
"""

import argparse
import math
import sys

import numpy as np

F_REF = 100e6
N = 20
BW_TARGET = 2.0e6
ALPHA = 6.0       # crossover over zero: sets the peaking (about 1 dB here)
BETA = 6.0        # ripple pole over crossover: costs about 9 degrees of phase margin


def open_loop(s, p, delay=0.0):
    """G(s) for a dict of loop values p (SI units, gains in Hz/V), with e^(-s delay) round the loop (delay in s)."""
    integral = p["i_int"] * p["k_int"] / (s * p["c_int"])
    proportional = p["i_prop"] * p["r"] * p["k_prop"] / (1 + s * p["r"] * p["c_p"])
    return np.exp(-s * delay) * (integral + proportional) / (p["n"] * s)


def closed_loop(f, p, delay=0.0):
    """|H| at the frequencies f (Hz): reference phase to divided phase."""
    g = open_loop(2j * np.pi * np.asarray(f, float), p, delay)
    return np.abs(g / (1 + g))


def response(p, f_lo=1e4, f_hi=1e8, points=4000, delay=0.0):
    """(-3 dB bandwidth in Hz, peaking in dB, phase margin in degrees) of the loop p, with e^(-s delay) round the
    loop: the model bench's loop form (model/closedloop.py) with k_i = I_int K_int / (N C_int), k_p = I_prop R
    K_prop / N, tau = R C_p and D = delay."""
    if not (delay >= 0 and math.isfinite(delay)):
        raise ValueError(f"the loop's delay {delay!r} s is not a finite time of 0 or more")
    for name in ("n", "k_int", "k_prop", "i_int", "i_prop", "r", "c_int", "c_p"):
        if not (name in p and math.isfinite(p[name]) and p[name] >= 0):
            raise ValueError(f"the loop value {name} is missing, negative or not finite")
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    h = closed_loop(f, p, delay)
    below = np.nonzero(h < 10 ** (-3 / 20))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point in the range")
    k = below[0]
    # bisect the -3 dB crossing between the two grid points that bracket it
    lo, hi = math.log10(f[k - 1]), math.log10(f[k])
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if closed_loop(10 ** mid, p, delay) >= 10 ** (-3 / 20) else (lo, mid)
    bw = 10 ** ((lo + hi) / 2)
    peaking = max(0.0, 20 * np.log10(h.max()))
    g = open_loop(2j * np.pi * f, p, delay)
    unity = np.nonzero(np.abs(g) < 1)[0][0]
    margin = 180 + math.degrees(np.angle(g[unity]))
    return bw, peaking, margin


def design(k_int, k_prop, i_int=20e-6, i_prop=48e-6, r=10e3, bw=BW_TARGET, alpha=ALPHA, beta=BETA):
    """Loop values for the measured gains: R is kept, K_prop's share sets w_c, C_int and C_p follow.

    The proportional current I_prop is the trim's nominal setting; R is resized so that the loop meets the
    bandwidth at that current. Returns the dict of values with the response figures.
    """
    if k_int <= 0 or k_prop <= 0:
        raise ValueError("the ring's gains must be positive (Hz/V)")
    w_c = 2 * math.pi * bw * 0.6            # a start: the -3 dB point lies above the crossover
    p = {}
    for _ in range(60):
        r = w_c * N / (i_prop * k_prop)
        p = {"n": N, "k_int": k_int, "k_prop": k_prop, "i_int": i_int, "i_prop": i_prop, "r": r,
             "c_int": i_int * k_int / ((w_c / alpha) * i_prop * r * k_prop), "c_p": 1 / (beta * w_c * r)}
        got = response(p)[0]
        if abs(got / bw - 1) < 1e-4:
            break
        w_c *= bw / got
    p["bw"], p["peaking_db"], p["margin_deg"] = response(p)
    p["w_c"], p["w_z"], p["w_p"] = w_c, w_c / alpha, beta * w_c
    return p


def step_error(p, step_s, t):
    """Phase error at the PFD (seconds) after a reference phase step of step_s, at times t (linear model).

    E(s) = step / (s (1 + G(s))), evaluated by the inverse Laplace transform of its partial fractions.
    """
    n, ki, kp = p["n"], p["i_int"] * p["k_int"] / p["c_int"], p["i_prop"] * p["r"] * p["k_prop"]
    tau = p["r"] * p["c_p"]
    # 1 + G = 0  <=>  N s^2 (1 + s tau) + kp s + ki (1 + s tau) = 0
    den = np.array([n * tau, n, kp + ki * tau, ki])
    num = np.array([n * tau, n, 0.0])            # E/step = s N s (1 + s tau) / (s * den) -> N s (1+s tau)/den
    poles = np.roots(den)
    t = np.asarray(t, float)
    e = np.zeros_like(t, dtype=complex)
    for pole in poles:
        residue = np.polyval(num, pole) / np.polyval(np.polyder(den), pole)
        e += residue * np.exp(pole * t)
    return step_s * e.real


def preset_pull(p, start_s):
    """Relative frequency offset of the preset ring that lets a start error of start_s settle on the fast modes.

    State x = (phase error at the PFD in s, ring frequency offset from vint in Hz, vprop - vcm in V), with
    x' = A x from the averaged pumps: vint gains I_int phi f_ref / C_int, vprop gains (I_prop phi f_ref -
    v/R) / C_p, and phi falls at (f_int + K_prop v) / f_out. The loop's slowest mode, the pole near the zero,
    would carry most of the run's settling; the preset frequency offset that gives it no share of the start
    state (its left eigenvector orthogonal to x0) leaves only the fast modes. Positive start_s (fb late)
    asks for a slower preset ring: the integral pump adds, while it pulls the error in, the frequency that
    the preset took away. Returns the offset as a share of f_out (negative: slower).
    """
    f_out = N * F_REF
    values, left = np.linalg.eig(_state_matrix(p).T)
    slow = np.argmin(np.abs(values.real))
    w = left[:, slow]
    if abs(w[1]) < 1e-30:
        raise ValueError("the slow mode does not see the integral path")
    df = -(w[0] * start_s / w[1])
    return float(df.real) / f_out


def _state_matrix(p):
    """A of x' = A x for the state of preset_pull: (phase error at the PFD in s, ring offset from vint in Hz, vprop - vcm in V)."""
    f_out = N * F_REF
    return np.array([[0.0, -1.0 / f_out, -p["k_prop"] / f_out],
                     [p["k_int"] * p["i_int"] * F_REF / p["c_int"], 0.0, 0.0],
                     [p["i_prop"] * F_REF / p["c_p"], 0.0, -1.0 / (p["r"] * p["c_p"])]])


def window_error(p, start_s, offset, first_edge, edges=10):
    """Phase error at the PFD (s) at reference edges first_edge .. first_edge + edges - 1 (linear model).

    The loop starts at edge 0 with start_s of phase error (fb late), its ring offset * f_out from the
    frequency the reference asks for (offset a share, negative: slower), and vprop on vcm.
    """
    if edges < 1 or first_edge < 0:
        raise ValueError("the window needs one edge or more, from edge 0 on")
    values, vectors = np.linalg.eig(_state_matrix(p))
    x0 = np.array([start_s, offset * N * F_REF, 0.0])
    c = np.linalg.solve(vectors, x0)
    t = (first_edge + np.arange(edges)) / F_REF
    return (vectors[0, :] * c * np.exp(np.outer(t, values))).sum(axis=1).real


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--k-int", type=float, required=True, help="ring gain from vint, MHz/V")
    parser.add_argument("--k-prop", type=float, required=True, help="ring gain from vprop - vcm, MHz/V")
    parser.add_argument("--i-int", type=float, default=20.0, help="integral pump current, uA")
    parser.add_argument("--i-prop", type=float, default=48.0, help="proportional pump current at nominal trim, uA")
    parser.add_argument("--spice", action="store_true", help="print the values as .param lines for a deck")
    parser.add_argument("--source", default=None,
                        help="the run the gains and currents come from (bench, corner, date or commit), written into "
                             "the --spice header; --spice needs it")
    args = parser.parse_args(argv)
    if args.spice and not (args.source and args.source.strip()):
        parser.error("--spice needs --source: the run that measured the gains and currents, e.g. "
                     "--source 'ring bench and pump bench, typ, signoff sim, 2026-12-19, commit abc1234'")
    p = design(args.k_int * 1e6, args.k_prop * 1e6, args.i_int * 1e-6, args.i_prop * 1e-6)
    if args.spice:
        print("* loop values printed by model/loop_design.py "
              f"--k-int {args.k_int:g} --k-prop {args.k_prop:g} --i-int {args.i_int:g} --i-prop {args.i_prop:g}")
        print(f"* gains and currents from: {' '.join(args.source.split())}")
        print(f".param kint={p['k_int']:.6g} kprop={p['k_prop']:.6g} iint={p['i_int']:.6g} iprop={p['i_prop']:.6g}")
        print(f".param rp={p['r']:.6g} cint={p['c_int']:.6g} cp={p['c_p']:.6g} nfb={N}")
        return 0
    print(f"targets: bandwidth {BW_TARGET / 1e6:g} MHz, zero at crossover/{ALPHA:g}, ripple pole at {BETA:g} x crossover")
    print(f"gains: K_int {args.k_int:g} MHz/V, K_prop {args.k_prop:g} MHz/V, N {N}")
    print(f"I_int = {p['i_int'] * 1e6:.3g} uA   I_prop = {p['i_prop'] * 1e6:.3g} uA")
    print(f"R = {p['r'] / 1e3:.4g} kOhm   C_int = {p['c_int'] * 1e12:.4g} pF   C_p = {p['c_p'] * 1e12:.4g} pF")
    print(f"crossover {p['w_c'] / 2 / math.pi / 1e6:.3g} MHz, zero {p['w_z'] / 2 / math.pi / 1e6:.3g} MHz, "
          f"ripple pole {p['w_p'] / 2 / math.pi / 1e6:.3g} MHz")
    print(f"bandwidth = {p['bw'] / 1e6:.4g} MHz   peaking = {p['peaking_db']:.3g} dB   "
          f"phase margin = {p['margin_deg']:.3g} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
