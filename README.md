# opphase

opphase is a ten-phase 2.0 GHz clock IP on IHP SG13G2: the shared receive clock of four 4 Gb/s half-rate lanes.
It is a charge-pump PLL with a 100 MHz reference, N = 20 and a 2 MHz loop bandwidth; its oscillator is a
five-stage npn13G2 CML ring giving ten phases 36 degrees apart. A multiphase phase detector (MPD), ten samplers
clocked by the reference, reads the ring's phase to a tenth of a period each reference cycle, so that the loop
measures its own frequency and phase and can trim its own bandwidth.

This is the first closed loop: every analog block is a first-cut transistor circuit on the kit's devices, wired
as the analog top `opphase` and run whole in ngspice. The loop run does not lock yet: in the whole run named
under Results the typical corner was still 846 ps off after 0.8 us, because its preset timed a ring that was still
settling from the supplies' ramp (`docs/failures/loop-typ-preset-drift.md`). That row, the others not met yet,
and the parts not built yet (logic, loop model, jitter estimate, layout, flow, noise budget, datasheet, faults)
stand in `signoff/pending`.

## Block diagram

```
ref_in ─ refbuf ─ ref ─┬─ pfd ─ up/dn ─┬─ cp_int ── vint ─ v2i_int ──┐ ictl
                       │    ▲          └─ cp_prop ─ vprop ─ v2i_prop ─┤ (sum)
                       │    fb                 lf: C on vint,          ▼
                       │    │                  R ∥ C on vprop      ring (5 CML stages, band[2:0])
                       │  div5 ◄ cml2cmos ◄ cml_div2 ◄ cml_div2 ◄──── p0/p5
                       │  (fb = 100 MHz, also the logic's clock)      p0..p9 ─┬─ cml_buf ×10 ─ ckNp/ckNn
                       └─ ref2cml ─ ckp/ckn ─ mpd_sampler ×10 ◄──────────────┘
                                               q0..q9 ─► logic (opphase_ctrl, not built yet)
bias: reference currents, CML tail bias, vcm; its ladder forces vint to tap 0 or tap 1
```

Blocks are in `blocks/` (one SPICE subcircuit a file; each header gives its topology and the reasons for its
sizes), their benches in `benches/`, the Python measurements and the loop's design equations in `model/`, their
tests in `tests/`, design-failure notes in `docs/failures/`. `docs/architecture.md` fixes the ports, levels and
bias distribution that the blocks share.

## Results

Every row of the opphase specification with its limit and the figure of the last whole sign-off run. "From" says
whether a figure comes from the loop model, the transistor schematic (SPICE of the kit's devices, with junction
areas and estimated wire loads) or an extracted layout; nothing is drawn yet, so no figure is extracted.

<!-- results:begin -->
<!-- results:end -->

After that run, commit 2d03e78 gave the ring bench `.option rshunt=1e12`, without which one operating point of
the fast corner's run failed and the three band rows had no figure there; `signoff sim signoff/opphase.toml ring
--corner fast` (2026-12-19, transistor schematic) then gave fmin 1.579 GHz, fmax 4.599 GHz and 11.06% least
overlap, all met. That change is not in the whole run above.

## The loop run

`benches/loop.sp` is the analog top `opphase` with every block as transistors (`blocks/*.sp`, 490 MOS, 539 HBTs,
363 resistors): the logic's nets are held at preset codes by the bench (band, `pc` = 8, `hold` = 0, `force` = 0,
outputs enabled), the reference comes from an ideal source behind 50 Ohm and 100 fF with 200 ps edges, each
output pair drives 50 fF of cap_cmim a side plus 30 fF of wire, and `fb` and `q0..q9` each drive a logic input.
The supplies ramp from 0 V (the top has no DC solution from which a transient could start: see
`docs/failures/top-operating-point.md`). A preset in the deck picks the band and the integral voltage by short
transients with the reference off, and presets the ring slower than 2.0 GHz by the frequency that the integral
pump adds while the loop pulls in its 270 ps start error, so that the error settles on the loop's fast modes
(`model/loop_design.py`, `preset_pull`; `docs/failures/loop-run-length.md`). The run then settles for 40
reference cycles, holds lock for 10 (`lock_err_ps`), takes a 50 ps reference phase step for 20, and runs its
last 8 cycles with the reference stopped. `benches/loop_post.py` prints `start_err_ps`, `lock_err_ps`,
`step_err_ps`, `min_pulse_pct` and `power_mw` and draws the transient (from the whole run's typical corner:
the error went from 113 ps to -1020 ps and was coming back at about 12 ps a cycle when the run ended):

![lock transient](docs/img/loop_lock.png)

The ring bench (`benches/ring.sp`) sweeps vint over 0.3 to 0.9 V in each band and draws the tuning curves:

![tuning curves](docs/img/ring_tuning.png)

Both plots are drawn by the benches' scripts from the typical-corner runs named under Results (transistor
schematic, not extracted). A run of the loop takes about 90 minutes of one core at each corner; `signoff run`
runs the three corners side by side, so CI takes about 100 minutes, not the 30 it aims at.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine (`signoff help`); the project needs it
and does not write, wrap or test the checks that it makes. `signoff run signoff/opphase.toml` runs every bench of
a row at the typical, slow and fast corners and holds each figure to the locked limits
(`signoff/opphase.limits.toml`, a copy of the specification's lock, checked by `signoff lock`). Its last line is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

The configuration is of kind `models`, which does not check that the corners are present, that the blocks are
transistors, or that a script's figure comes from a simulation. The project makes sure of these itself: every
row's bench is a deck of the kit's devices (`benches/ring.sp`, `benches/mpd.sp`, `benches/loop.sp`), signoff
supplies the corner's models to each deck, and each script (`benches/*_post.py`) reads only the waveforms that
its deck wrote in the same run and fails on a missing or garbled one.

## Use

On a fresh machine of this kind (the kit, ngspice and `signoff` installed), from the project's root:

    make setup test     # install the Python packages, run the measurement code's tests, then signoff run
    make setup loop     # the main job: the typical-corner transistor loop run, printing its figures

`make` lists every target; `make ring`, `make mpd` and `make bench BENCH=pfd CORNER=slow` run one bench at one
corner. `make behavioural` runs the loop's behavioural phase-domain deck; `make loop-design K_INT=.. K_PROP=..`
prints the loop's values from the ring's measured gains (`model/loop_design.py`). CI (`.ci/run`) installs what
it uses, runs `make test` and prints `signoff/pending`.

Python packages: numpy, matplotlib, pytest (`requirements.txt`).
