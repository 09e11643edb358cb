"""The loop model's figures from a run's waveforms (model/figures.py)."""

from pathlib import Path

import numpy as np
import pytest

from model import figures as fg, waves
from sim import blocks

VL = 1.2


def record(t, **signals):
    return {"time": np.asarray(t, float), **{k: np.asarray(v, float) for k, v in signals.items()}}


def test_lock_time_from_reset_release():
    t = np.arange(0, 10e-6, 1e-9)
    lock = np.where(t > 7.3e-6, VL, 0.0)
    assert fg.lock_time(record(t, lock=lock), 0.1e-6, VL) == pytest.approx(7.2e-6, abs=2e-9)
    # a flag already high at release (left from before a reset) counts only when it rises again
    lock2 = np.where((t < 0.5e-6) | (t > 6e-6), VL, 0.0)
    assert fg.lock_time(record(t, lock=lock2), 0.1e-6, VL) == pytest.approx(5.9e-6, abs=2e-9)
    with pytest.raises(fg.FigureError, match="did not rise"):
        fg.lock_time(record(t, lock=np.zeros_like(t)), 0.1e-6, VL)
    with pytest.raises(fg.FigureError, match="no signal lock"):
        fg.lock_time(record(t), 0.1e-6, VL)


CHATTER = Path(__file__).resolve().parent / "cases" / "lock_chatter"


def chatter():
    return {k: np.asarray(v) for k, v in waves.read(CHATTER / "waves.txt").items()}


def test_lock_chatter_case_is_what_its_generator_writes(tmp_path, monkeypatch):
    gen = blocks.script(CHATTER / "generate.py")
    monkeypatch.setattr(gen, "__file__", str(tmp_path / "generate.py"))
    gen.main()
    assert (tmp_path / "waves.txt").read_text() == (CHATTER / "waves.txt").read_text()


def test_lock_time_is_the_lock_that_stays_to_the_reference_stop():
    data = chatter()
    # lor's rise at 16.025 us is the stop: the flag's last rise before it, 11.875 us, stays to it
    assert fg.lock_time(data, 0.1e-6, VL) == pytest.approx(11.775e-6, abs=1e-12)
    assert fg.lock_time(data, 0.1e-6, VL, t_stop=16.0e-6) == pytest.approx(11.775e-6, abs=1e-12)
    # a stop before the drop: the first lock stayed to it
    assert fg.lock_time(data, 0.1e-6, VL, t_stop=11.0e-6) == pytest.approx(8.975e-6, abs=1e-12)
    # no lor in the record: the stop is the record's end, where the flag is low: no lock stayed
    with pytest.raises(fg.FigureError, match="no lock stayed"):
        fg.lock_time({k: v for k, v in data.items() if k != "lor"}, 0.1e-6, VL)
    # a stop inside the drop: the flag is low there
    with pytest.raises(fg.FigureError, match="no lock stayed"):
        fg.lock_time(data, 0.1e-6, VL, t_stop=11.6e-6)


def test_lock_time_refuses_a_flag_that_never_stays_or_a_record_without_it():
    data = chatter()
    lost = dict(data, lock=np.where(data["time"] > 11.375e-6, 0.0, data["lock"]))    # never back after 11.375
    with pytest.raises(fg.FigureError, match="no lock stayed"):
        fg.lock_time(lost, 0.1e-6, VL)
    with pytest.raises(fg.FigureError, match="did not rise"):
        fg.lock_time(dict(data, lock=np.zeros_like(data["time"])), 0.1e-6, VL)
    with pytest.raises(fg.FigureError, match="no signal lock"):
        fg.lock_time({k: v for k, v in data.items() if k != "lock"}, 0.1e-6, VL)
    with pytest.raises(fg.FigureError, match="no time"):
        fg.lock_time(data, 0.1e-6, VL, t_stop=0.12e-6)


def trim_record(f_by_tap, band=5):
    """Forced stretches of 1 us at the taps of f_by_tap (Hz) in band, then the loop released."""
    t = np.arange(0, (len(f_by_tap) + 1) * 1e-6, 1e-9)
    n = len(t)
    sig = {k: np.zeros(n) for k in ("frc", "hold", "b0", "b1", "b2", "tap0", "tap1", "tap2", "tap3")}
    f = np.full(n, 2.0)
    for i, (tap, fr) in enumerate(f_by_tap):
        sel = (t >= i * 1e-6) & (t < (i + 1) * 1e-6)
        sig["frc"][sel] = VL
        sig["hold"][sel] = VL
        for b in range(3):
            sig[f"b{b}"][sel] = VL * ((band >> b) & 1)
        for b in range(4):
            sig[f"tap{b}"][sel] = VL * ((tap >> b) & 1)
        f[sel] = fr / 1e9
    return record(t, fghz=f, **sig)


def test_trim_taps_pair_brackets_the_target_and_takes_the_worse():
    data = trim_record([(6, 1.95e9), (7, 1.982e9), (8, 2.01e9)])
    reads = fg.tap_readings(data, VL)
    assert [(b, k) for b, k, _, _ in reads] == [(5, 6), (5, 7), (5, 8)]
    err, pair, freqs = fg.trim_taps(reads, 5)
    assert pair == (7, 8)
    assert err == pytest.approx(0.9)          # 1.982 GHz is 0.9% off, 2.010 GHz 0.5%
    data = trim_record([(8, 2.018e9), (7, 1.996e9)])
    err, pair, _ = fg.trim_taps(fg.tap_readings(data, VL), 5)
    assert pair == (7, 8) and err == pytest.approx(0.9)
    with pytest.raises(fg.FigureError):
        fg.trim_taps(fg.tap_readings(trim_record([(6, 1.95e9), (7, 1.98e9)]), VL), 5)
    with pytest.raises(fg.FigureError):
        fg.trim_taps(fg.tap_readings(data, VL), 4)


def test_holdover_largest_drift_either_sign():
    t = np.arange(0, 30e-6, 1e-9)
    last = 5e-6
    f = np.where(t < last, 2.0, 2.0 * (1 + 0.004 * np.clip((t - last) / 20e-6, 0, 1)))
    # a 30 ns dip before the hold at 5.03 us is left out; what it left behind stays in
    f = np.where((t > last) & (t < last + 30e-9), 1.9, f) - np.where(t > last + 30e-9, 0.002, 0.0)
    drift, f_lock = fg.holdover(record(t, fghz=f), last, last + 30e-9)
    assert f_lock == pytest.approx(2.0e9)
    assert drift == pytest.approx(0.3, rel=0.02)
    f2 = 2 * 2.0 - f
    assert fg.holdover(record(t, fghz=f2), last, last + 30e-9)[0] == pytest.approx(0.3, rel=0.02)
    with pytest.raises(fg.FigureError):
        fg.holdover(record(t[t < 20e-6], fghz=f[t < 20e-6]), last, last + 30e-9)
    with pytest.raises(fg.FigureError):
        fg.holdover(record(t, fghz=f), last, last + 19.9e-6)


def test_locked_state_phase_modulo_n_and_unlocked_refused():
    t = np.arange(0, 4e-6, 1e-9)
    ph = -19.3 + 0.01 * np.sin(2 * np.pi * 1e6 * t)
    st = fg.locked_state(record(t, pherr=ph, vint=np.full_like(t, 0.7), vprop=np.full_like(t, 0.61)),
                         1e-6, 3e-6, 10e-9)
    assert st["ph0"] == pytest.approx(0.7, abs=0.02)
    assert st["vint"] == pytest.approx(0.7) and st["vprop"] == pytest.approx(0.61)
    drifting = -19.3 + 3e6 * t
    with pytest.raises(fg.FigureError):
        fg.locked_state(record(t, pherr=drifting, vint=t, vprop=t), 1e-6, 3e-6, 10e-9)


def host_record(byte_list, vlog=VL):
    """A record of the host's outputs: each byte held 20 ns, the 4-bit count up by one with each."""
    t = np.arange(0, (len(byte_list) + 2) * 20e-9, 1e-9)
    sig = {f"hs{k}": np.zeros(len(t)) for k in range(4)}
    sig.update({f"hb{k}": np.zeros(len(t)) for k in range(8)})
    for i, b in enumerate(byte_list):
        sel = t >= (i + 1) * 20e-9
        for k in range(4):
            sig[f"hs{k}"][sel] = vlog * (((i + 1) >> k) & 1)
        for k in range(8):
            sig[f"hb{k}"][sel] = vlog * ((b >> k) & 1)
    return record(t, **sig)


def test_host_bytes_and_words():
    data = host_record([0x34, 0x12, 0xff, 0x00, 0x01, 0x80])
    got = fg.host_bytes(data, VL)
    assert got == [0x34, 0x12, 0xff, 0x00, 0x01, 0x80]
    assert fg.words(got) == [0x1234, 0x00ff, 0x8001]
    with pytest.raises(fg.FigureError):
        fg.words(got[:-1])


def test_accumulator_course_and_capture_compare():
    # a ring 1.5 tenths a cycle ahead (2.0 GHz + 1.5 / (10 x 10 ns) = 2.015 GHz)
    rises = 10e-9 + np.arange(200) * 10e-9
    t = np.arange(0, 2.1e-6, 1e-9)
    pherr = 15e6 * t
    course = fg.accumulator_course(record(t, pherr=pherr), rises)
    steps = np.diff(course)
    assert set(steps.tolist()) <= {1, 2} and abs(np.mean(steps) - 1.5) < 0.02
    cap = (course[5:5 + 128] + 65536 * 3 + 17) % 65536
    assert fg.compare_course(cap, course) == (5, 0, int(np.ptp(course[5:133])))
    wrong = cap.copy()
    wrong[40] = (wrong[40] + 3) % 65536
    assert fg.compare_course(wrong, course)[1] == 3
    backwards = (-course[5:133]) % 65536
    assert fg.compare_course(backwards, course)[1] > 10
