# mpd_sampler: the samplers' clock moved the ring's frequency

**Seen.** The mpd bench's circuit (ring, v2i_int and v2i_prop, bias, refbuf, ref2cml, the five dividers, the
cml_buf input stages and the ten samplers, as `benches/mpd.sp` wires them) was run with the reference source held
at 0 V and then at vdd, so that every sampler's clock stood low (master tracking) or high (master holding) for the
whole run. The ring's frequency, from p0 - p5's rising crossings over 20 periods from about 29 ns, read (step:
high less low, in percent of low):

| corner | band, vint | clock held low | clock held high | step |
|---|---|---|---|---|
| typical | 4, 0.563 V | 2006.15 MHz | 2027.40 MHz | 1.06% |
| slow | 2, 0.51 V | 2034.07 MHz | 2057.52 MHz | 1.15% |
| fast | 6, 0.59 V | 2019.48 MHz | 2037.39 MHz | 0.89% |

An earlier reading at typical, recorded as band 7 and vint 0.638 V, gave 2015.5 MHz low against 2037.3 MHz
high (1.1%); in band 7 at vint 0.638 V this circuit runs near 1.55 GHz (1550.5 MHz low, 1570.1 MHz high,
1.27%), so that record's band and vint do not belong to its frequencies. The tables here use the band and vint
at which the mpd bench's search ends at typical (band 4, 0.563 V) and the ring bench's 2.0 GHz points at slow
and fast. In the whole loop the step is a 100 MHz frequency modulation of the output clock: the ring runs about
1% slower during the low half of every reference cycle (a reference spur, and deterministic jitter), and a
frequency timed with the reference off (the loop's preset) reads about 0.55% off the running average. The
sampler bench, given a figure for it (`load_step_pct`, below), read 43% at typical: 1.31 fC into a sampler
input per rising data half-cycle with the clock high, 1.88 fC with it low.

**Cause.** The master latch's data pair shared the clock-switched tail with the regeneration pair. With the clock
low the pair conducts: its bases carry the diffusion charge, and its gain puts its base-collector capacitance on
the ring several times over. With the clock high the pair is off and the ring sees its bare junctions.

**Fix (blocks/mpd_sampler.sp).** The data pair has a tail of its own that is always on; only the regeneration
tail is clocked: with the clock high it feeds the cross-coupled pair, with the clock low two clock transistors
split it equally into both loads, so the loads carry the same current in both states.

A first version of this (the data pair's collectors on the latch nodes, 3.0 kOhm loads) turned the step round
instead of removing it: the ring ran 0.27% slower with the clock high (2011.0 MHz low, 2005.6 MHz high, typical,
band 4, vint 0.563 V). Held, the latch moves its nodes 0.15 V one way and the other, and the data pair's
base-collector charge follows its collector's voltage; the input charge per edge read 3.2% higher while holding
(a single sampler on an ideal clock). Lower loads only scaled it down (2.0 kOhm: 1.8%).

The data pair's collectors now go to taps 0.5 kOhm below vdd25 on the loads (0.5 kOhm over 3.0 kOhm): the held
state moves them by 28 mV instead of 0.15 V, and the data pair sets only the small imbalance (at most 28 mV) that
the latch regenerates from. The two tails share one emitter resistor and split it 1:2 by emitter area (about
55 uA and 110 uA at typical). The master has 9 HBTs and 5 resistors where it had 7 and 3; the cell 37 devices
where it had 33 (plus its wire capacitors). Emitter followers in front of the master were not used: they would
put the master's data pair at the level of ref2cml's clock, and saturate the clock pairs under it.

**After the fix.** The same held-clock runs:

| corner | band, vint | clock held low | clock held high | step |
|---|---|---|---|---|
| typical | 4, 0.563 V | 2014.44 MHz | 2014.28 MHz | -0.008% |
| slow | 2, 0.51 V | 2043.00 MHz | 2042.84 MHz | -0.008% |
| fast | 6, 0.59 V | 2025.23 MHz | 2025.08 MHz | -0.007% |

The sampler bench (`signoff sim signoff/opphase.toml sampler --corner typ`; at slow and fast the same deck with
the corner's models and the same cells, run by ngspice directly; the cell before the fix was run with the bench's
new measures the same way at every corner, and read the same as signoff's run at typical) now prints
`load_q_hold_fc`, `load_q_track_fc` and `load_step_pct`. At fast the fix's rising and falling decision points
came one step of the fine run (2 ps) apart, where they agreed before:

| figure | typ, before | typ | slow, before | slow | fast, before | fast |
|---|---|---|---|---|---|---|
| load_step_pct | 43.2 | -0.075 | 35.0 | -0.075 | 53.2 | -0.063 |
| load_q_hold_fc | 1.311 | 1.439 | 1.482 | 1.634 | 1.148 | 1.254 |
| load_q_track_fc | 1.878 | 1.437 | 2.000 | 1.632 | 1.759 | 1.253 |
| sample_point_ps | -53.66 | -44.52 | -54.37 | -35.50 | -48.01 | -43.61 |
| rise_fall_ps | 0.03 | 0.02 | 0.02 | 0.00 | 0.04 | -1.97 |
| aperture_ps | 2 | 2 | 2 | 2 | 2 | 2 |
| misordered, peak_errors, unresolved, hold_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| q_delay_ns | 0.667 | 0.701 | 0.931 | 0.996 | 0.485 | 0.495 |
| resolve_ns | 0.227 | 0.217 | 0.394 | 0.444 | 0.118 | 0.133 |
| edge_ns | 0.233 | 0.236 | 0.311 | 0.315 | 0.182 | 0.184 |
| power_mw | 0.635 | 0.791 | 0.491 | 0.613 | 0.816 | 1.009 |

The mpd bench (`signoff sim signoff/opphase.toml mpd --corner typ`):

| figure | typical, before | typical |
|---|---|---|
| search_band, search_vint_v | 4, 0.5632 | 4, 0.5653 |
| freq_err_mhz (at most 1) | 0.089 | 0.118 |
| mpd_freq_mhz | 2015.31 | 2014.7 |
| edge_freq_mhz | 2015.22 | 2014.8 |
| bubbles | 0 | 0 |
| p25_mw | 52.40 | 53.63 |

At slow and fast the same deck, with the corner's models and the same cells, was run by ngspice directly and
decoded by `python3 benches/mpd_post.py RUN_DIR VDD` (the figures before the fix are those of README.md,
section Results):

| figure | slow, before | slow | fast, before | fast |
|---|---|---|---|---|
| search_band, search_vint_v | | 3, 0.7218 | | 5, 0.3897 |
| freq_err_mhz (at most 1) | 0.199 | 0.161 | 0.026 | 0.181 |
| mpd_freq_mhz | | 2014.38 | | 2014.38 |
| edge_freq_mhz | | 2014.54 | | 2014.19 |
| bubbles | | 0 | | 0 |

**What it costs.** 55 uA more from vdd25 a sampler (0.16 mW at typical, 1.6 mW for the ten; the mpd bench's
p25_mw rose by 1.2 mW), and one more unit of clock base on each of ckp and ckn a sampler, which ref2cml's driver
sees (the sampler bench's edge_ns moved by 3 ps at typical). The ref2cml bench was not rerun with this cell.

**How the held-clock figures were made.** A copy of the mpd bench's circuit, sections DUT and loads unchanged,
with `Vref refsrc 0 0` (low) or `Vref refsrc 0 {vdd}` (high), vint and the band bits as sources at the values in
the tables, one transient `tran 10p 46n 0 10p uic` with the bench's `.ic`, and the frequency as 20 periods over
the time from the 21st to the 41st rising p0 - p5 crossing after 16 ns.
