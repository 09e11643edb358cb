* refbuf: the 100 MHz reference input buffer, from the pad to the pfd, ref2cml and the logic
*
* Ports: ref_in ref | vdd12 vss
*   ref_in  the reference at the pad: a 50 Ohm source with 200 ps edges and about 100 fF of pad and wire
*   ref     rail-to-rail 1.2 V reference, same polarity as ref_in, for pfd (ref), ref2cml (ref) and the
*           logic's ref input; with 30 fF of wire, about 55 fF in all
* Bias pins: none.
*
* Topology. A chain of four static inverters (non-inverting) that sharpens the 200 ps input edges.
*   A Schmitt trigger was not needed: the source is clean and single-ended.
* Sizes (NMOS/PMOS, L = 0.13u): 1.5u/2.25u, 2u/6u, 5u/7.5u, 8u/24u. The output stage drives about
*   55 fF plus its own drains. Stages 2 and 4 (whose PMOS make the rising edge of ref) have P/N = 3,
*   stages 1 and 3 (whose NMOS make it) have P/N = 1.5: the slow corner's weak PMOS otherwise set a
*   rising edge over 60 ps. A larger last stage was slower at the slow corner (its own drains).
*   The first stage loads the pad with about 5 fF.
* Junctions: as/ad/ps/pd from the kit's layout rule (single finger, or ng = 2 and 4 on the wide devices).
* Wire loads (estimate, 0.1 fF/um): r1, r2, r3 about 10 um each: 1 fF. The output's 30 fF of wire to
*   its three users is the bench's load. Plain capacitors Cw*: the parasitics a layout would add.
.subckt refbuf ref_in ref vdd12 vss
XM1n r1 ref_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM1p r1 ref_in vdd12 vdd12 sg13_lv_pmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XM2n r2 r1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2p r2 r1 vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM3n r3 r2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XM3p r3 r2 vdd12 vdd12 sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
XM4n ref r3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4p ref r3 vdd12 vdd12 sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* --- estimated wire loads
Cwr1 r1 vss 1f
Cwr2 r2 vss 1f
Cwr3 r3 vss 1f
.ends refbuf
