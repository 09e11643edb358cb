# opphase architecture and block conventions

What every block file and bench of opphase keeps to. The specification (opphase specification, all sections)
sets the figures; this page sets how the blocks meet at their ports.

## Signal path

```
ref_in ─ refbuf ─ ref ─┬─ pfd ─ up/dn ─┬─ cp_int ── vint ─ v2i_int ──┐ ictl
                       │    ▲          └─ cp_prop ─ vprop ─ v2i_prop ─┤ (sum)
                       │    fb                 lf: C on vint,          ▼
                       │    │                  R ∥ C on vprop      ring (5 CML stages, band[2:0])
                       │  div5 ◄ cml2cmos ◄ cml_div2 ◄ cml_div2 ◄──── p0/p5
                       │  (fb = 100 MHz, also the logic's clock)      p0..p9 ─┬─ cml_buf ×10 ─ ckNp/ckNn
                       └─ ref2cml ─ ckp/ckn ─ mpd_sampler ×10 ◄──────────────┘
                                               q0..q9 ─► logic (opphase_ctrl)
```

## Supplies and levels
- `vdd25` 2.5 V: HBT, CML, V-to-I and ring; MOS on it are sg13_hv_nmos / sg13_hv_pmos.
- `vdd12` 1.2 V: CMOS; MOS are sg13_lv_nmos / sg13_lv_pmos. `vss` 0 V.
- In a deck the supplies are `{vdd25}` and `{vdd}` (the corner's parameters).
- CML pairs are `NAMEp NAMEn`, referred to vdd25, 300 to 450 mV single-ended swing (600 to 900 mV
  differential), high level within 50 mV of vdd25 unless a block's header says otherwise.
- Band bits `b0 b1 b2`, `pc0..pc3`, `hold`, `force`, `tap`, `en` are 1.2 V CMOS levels.

## Bias distribution (the `bias` block)
`bias` has the ports `en force tap vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 vss`.
- `vbcs`: every CML tail is an npn13G2 with its base on `vbcs` and its emitter to `vss` through rppd.
  Unit tail: Nx=1 and rppd `w=1u l=7.42u` (2.0 kOhm) carry 100 uA. k units: Nx=k (k up to 8) with
  rppd of 2.0/k kOhm (`w=1u l=7.42u/k` is close enough; or k unit tails in parallel). A CML block adds
  `vbcs` to its ports after the signal ports and before the supplies.
- `vrefsw`: vdd25 less 0.40 V, the ring's replica amplifier's swing reference (a gate, no current).
- `ib_ring` (50 uA), `ib_v2i` (20 uA), `ib_int` (10 uA), `ib_prop` (10 uA): npn collectors that sink
  the named current from a diode-connected MOS in the block that uses them (an sg13_hv_pmos diode
  to vdd25 for ring and v2i_prop; an sg13_lv_pmos diode to vdd12 for the pumps).
- `vcm`: 0.60 V, 2 kOhm Thevenin with 10 pF on it.
- CML resistor loads are rppd: a swing is then a ratio of two rppd (the reference current goes as 1/R1)
  and holds over the resistor corners.

## Ports, in order (signal ports from the block table, then the bias pins, then supplies)
| block | subcircuit line |
|---|---|
| bias | `.subckt bias en force tap vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 vss` |
| refbuf | `.subckt refbuf ref_in ref vdd12 vss` |
| pfd | `.subckt pfd ref fb up upb dn dnb vdd12 vss` |
| cp_int | `.subckt cp_int up upb dn dnb hold vint ib_int vdd12 vss` |
| cp_prop | `.subckt cp_prop up upb dn dnb pc0 pc1 pc2 pc3 vprop vcm ib_prop vdd12 vss` |
| lf | `.subckt lf vint vprop vcm vss` |
| v2i_int | `.subckt v2i_int vint ictl vdd25 vdd12 vss` (vdd12 biases its input device's cascode) |
| v2i_prop | `.subckt v2i_prop vprop vcm ictl ib_v2i vdd25 vss` |
| ring | `.subckt ring ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring vdd25 vss` |
| cml_div2 | `.subckt cml_div2 inp inn outp outn vbcs vdd25 vss` |
| cml2cmos | `.subckt cml2cmos inp inn out vbcs vdd25 vdd12 vss` |
| div5 | `.subckt div5 in rstb out vdd12 vss` |
| cml_buf | `.subckt cml_buf inp inn en outp outn vbcs vdd25 vdd12 vss` |
| ref2cml | `.subckt ref2cml ref ckp ckn vbcs vdd25 vdd12 vss` |
| mpd_sampler | `.subckt mpd_sampler inp inn ckp ckn q vbcs vdd25 vdd12 vss` |

`ictl` is a current into the ring: each V-to-I sources its current from vdd25 (an sg13_hv_pmos mirror)
into `ictl`, where the ring's tail-mirror diode takes the sum. A rising `vint` and a rising `vprop - vcm`
each raise `ictl` and the ring's frequency. `up` high charges `vint` and raises `vprop`.

## Loop numbers (first cut; `model/loop_design.py` prints them from the targets)
- f_ref 100 MHz, N = 20 (2 x 2 x 5), f_out 2.0 GHz, loop bandwidth 2 MHz.
- vint compliance 0.30 to 0.90 V (the integral pump's); the ring bench sweeps this range.
- Integral: cap_cmim about 40 pF on vint, I_int about 10 to 20 uA.
- Proportional: rppd about 10 kOhm with about 2 pF from vprop to vcm; I_prop set by pc[3:0],
  I_prop = 4 uA x (4 + pc), nominal pc = 8 (48 uA).
- The ring bench measures the ring's gain per band; the loop is designed from the measured gain.

## Device and netlist rules
- Kit devices only, as subcircuit calls: `X... d g s b sg13_lv_nmos w= l= ng= as= ad= ps= pd=`,
  `X... c b e bn npn13G2 Nx=`, `X... a b bn rppd w= l=` (also rsil, rhigh), `X... plus minus cap_cmim w= l=`.
- Every MOS carries explicit as/ad/ps/pd from the kit's layout rule (z1 = 0.34u, z2 = 0.38u; wf = w/ng):
  ng = 1: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u);
  ng even: as = wf*(2*0.34u + (ng-2)/2*0.38u), ad = wf*0.19u*ng, ps = 2*(wf*(2 + (ng-2)/2) + 2*0.34u + (ng-2)/2*0.38u),
  pd = (wf + 0.38u)*ng (the drain is the inner diffusion).
- Estimated wire loads are plain capacitors named `Cw...` in a section of their own, to vss, with the estimate
  said in the header (Metal1/Metal2 about 0.1 fF/um, plus coupling where two wires run side by side). They are
  the parasitics a layout would add and go when the block is drawn. No other ideal element is in a block.
- No ideal source, switch, delay or amplifier in a block or between blocks. Benches may use ideal supplies,
  ideal reference sources behind a real source impedance (50 Ohm with 50 to 100 ps edges), preset logic levels
  and ideal 0 V sources as current meters.
- Every header: what the block does, its topology, the reason for each size, its bias pins, its wire-load estimate.

## Benches
Plain ngspice decks in `benches/`, named by what they measure, in banner sections:
`models`, `parameters`, `stimulus`, `DUT`, `loads`, `measures` (lines `*---- NAME`). signoff supplies the models,
temperature, `{vdd}`, `{vdd25}` and the cells; a deck includes a parent (`opphase`) with
`.include $ROOT/blocks/opphase.sp`. Figures print as `name = number`. Waveforms for scripts are written with
`set wr_singlescale`, `set wr_vecnames`, `wrdata NAME.txt ...` (a relative name: each run has its own folder,
`$SIGNOFF_DIR` to the bench's `post` script) and read with `model/waves.py`.
`.option method=trap`; 50 time steps a cycle of the fastest clock or finer.
