"""Writes waves.txt: a record written for the lock_time tests (tests/test_model_figures.py), in the loop model's
wrdata form (time, lock, lor; 50 ns a point, 1.2 V logic levels).

The lock flag chatters as the model's cold start did before the lock detector's hysteresis: it rises at
9.075 us, falls at 11.375 us, rises again at 11.875 us and falls when lor rises at 16.025 us (the reference's
stop); each change is one grid step from 0 to 1.2 V (or back), so that its half-level crossing lies midway
between two points. The reset is released at 0.1 us.

    python3 tests/cases/lock_chatter/generate.py
"""

from pathlib import Path

STEP = 50e-9
END = 20e-6
V = 1.2
LOCK_EDGES = [9.075e-6, 11.375e-6, 11.875e-6, 16.025e-6]    # rise, fall, rise, fall
LOR_RISE = 16.025e-6


def level(t, edges):
    """1.2 V after an odd number of the edges (the crossing midway between the grid points about it)."""
    return V * (sum(t > e for e in edges) % 2)


def main():
    rows = ["time lock lor"]
    for k in range(int(round(END / STEP)) + 1):
        t = k * STEP
        rows.append(f"{t:.6e} {level(t, LOCK_EDGES):g} {level(t, [LOR_RISE]):g}")
    (Path(__file__).parent / "waves.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
