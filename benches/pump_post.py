"""The pump bench's two rows, from the currents its deck printed into run.log: pump_trim and pump_match.

signoff runs this after benches/pump.sp, in the run's folder ($SIGNOFF_DIR, or the folder given as the argument),
where the deck's output is run.log. It reads the pulse runs' currents (uA, each a charge per pulse over 1 ns of
pulse width, pumped by the pfd into the loop filter; see the deck's header): cp_prop's ip_pcN_up_ua and
ip_pcN_dn_ua at pc = 0, 1, 2, 4, 8, 15 (all at vint 0.6 V, vprop starting at vcm), and cp_int's ii_V_up_ua and
ii_V_dn_ua at vint V = 0.3, 0.6 and 0.9 V. Each must be printed once, as a finite positive number; a missing,
repeated or garbled one fails (exit 1).

  trim:     cp_prop's current at a code is the mean of its up and dn currents, I(pc). Each bit alone (pc = 1, 2, 4,
            8) takes the share s(pc) = (I(pc) - I(0)) / (I(15) - I(0)) of the whole trim step, whose binary share
            is pc / 15. Its error is 100 (s(pc) / (pc / 15) - 1) %, printed signed as trim_err_pcN_pct;
            trim_err_pct is the largest in size, printed as its size (a positive number), and
            trim_err_signed_pct is the same error with its sign.
  mismatch: (up - dn) over their mean, 200 (up - dn) / (up + dn) %, of cp_int at each vint (mismatch_int_V_pct)
            and of cp_prop at pc = 0, 8 and 15 (mismatch_prop_pcN_pct), signed: positive when up is the larger;
            mismatch_pct is the largest in size of the six, printed as its size, and mismatch_signed_pct with
            its sign.
"""

import math
import os
import re
import sys
from pathlib import Path

TRIM_BITS = (1, 2, 4, 8)
TRIM_FULL = 15
PROP_MATCH = (0, 8, 15)
INT_MATCH = ("0p3", "0p6", "0p9")
_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class PostError(ValueError):
    """A run.log that the rows' figures can't be taken from."""


def needed():
    """The names of every current this script reads."""
    names = []
    for code in (0,) + TRIM_BITS + (TRIM_FULL,):
        names += [f"ip_pc{code}_up_ua", f"ip_pc{code}_dn_ua"]
    for vint in INT_MATCH:
        names += [f"ii_{vint}_up_ua", f"ii_{vint}_dn_ua"]
    return names


def read_currents(text, names=None):
    """{name: value} of each name's one `name = number` line in text; raises PostError when one is missing, printed
    more than once, not a number, not finite or not positive."""
    names = needed() if names is None else names
    out = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, flags=re.MULTILINE)
        if not found:
            raise PostError(f"no figure {name}")
        if len(found) > 1:
            raise PostError(f"{name} is printed {len(found)} times")
        word = found[0].strip()
        if not _NUMBER.match(word):
            raise PostError(f"{name} = {word!r} is not a number")
        value = float(word)
        if not math.isfinite(value) or value <= 0:
            raise PostError(f"{name} = {word} is not a finite positive current")
        out[name] = value
    return out


def _with_largest(errors, figure):
    """(errors with `figure`, the size of the largest in size, and `figure` less _pct plus _signed_pct, its signed
    value; the name of the largest); the first of equal sizes."""
    name = max(errors, key=lambda k: abs(errors[k]))
    out = dict(errors)
    out[figure] = abs(errors[name])
    out[figure[:-len("_pct")] + "_signed_pct"] = errors[name]
    return out, name


def trim(cur):
    """{figure: value} of the trim: each bit's signed error from its binary share, and the largest."""
    mean = {c: (cur[f"ip_pc{c}_up_ua"] + cur[f"ip_pc{c}_dn_ua"]) / 2 for c in (0,) + TRIM_BITS + (TRIM_FULL,)}
    full = mean[TRIM_FULL] - mean[0]
    if not full > 0:
        raise PostError(f"cp_prop's current at pc = {TRIM_FULL} ({mean[TRIM_FULL]:.4g} uA) is not above pc = 0's"
                        f" ({mean[0]:.4g} uA)")
    errs = {f"trim_err_pc{b}_pct": 100 * ((mean[b] - mean[0]) / full / (b / TRIM_FULL) - 1) for b in TRIM_BITS}
    return _with_largest(errs, "trim_err_pct")


def mismatch(cur):
    """{figure: value} of the up/dn mismatch of each pump at each point, and the largest."""
    pairs = {f"mismatch_int_{v}_pct": (f"ii_{v}_up_ua", f"ii_{v}_dn_ua") for v in INT_MATCH}
    pairs.update({f"mismatch_prop_pc{c}_pct": (f"ip_pc{c}_up_ua", f"ip_pc{c}_dn_ua") for c in PROP_MATCH})
    errs = {name: 200 * (cur[up] - cur[dn]) / (cur[up] + cur[dn]) for name, (up, dn) in pairs.items()}
    return _with_largest(errs, "mismatch_pct")


def figures(run_dir):
    """(figures, the worst trim bit's figure name, the worst mismatch's figure name) of a run folder's run.log."""
    log = Path(run_dir) / "run.log"
    if not log.is_file():
        raise PostError(f"{log}: no such file")
    cur = read_currents(log.read_text(errors="replace"))
    t, t_worst = trim(cur)
    m, m_worst = mismatch(cur)
    return {**t, **m}, t_worst, m_worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("pump_post: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        figs, t_worst, m_worst = figures(run_dir)
    except PostError as error:
        print(f"pump_post: {error}", file=sys.stderr)
        return 1
    print(f"pump_post: trim_err_pct is the size of the largest bit error ({t_worst}); mismatch_pct the size of the"
          f" largest up/dn mismatch ({m_worst}); the _signed_ figures and the parts carry the sign")
    for name, value in figs.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
