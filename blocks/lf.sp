* lf: the loop filter, an integral capacitor on vint and the proportional R parallel C from vprop to vcm
*
* Ports: vint vprop vcm | vss
*   vint   the integral node (cp_int's output, v2i_int's input, the bias ladder's forced node)
*   vprop  the proportional node (cp_prop's output, v2i_prop's input)
*   vcm    0.60 V from the bias block (2 kOhm Thevenin, 10 pF), the return of the R parallel C
* Bias pins: none.
*
* Values (subcircuit parameters, so the loop can be resized in one place; the instance sizes follow). The
*   defaults are model/loop_design.py's values (2 MHz bandwidth, 0.97 dB peaking with the ripple pole) for
*   the gains and currents of the first-cut blocks in benches/loop_values.inc of commit af3efeb (2026-12-19:
*   K_int 880 MHz/V, K_prop 305 MHz/V, 21.2 and 48.2 uA; that file names no run of them). The loop's gains
*   and currents of the whole run of e46b08e (the jitter bench at typ, 2026-12-21, schematic: K_int 800.8,
*   K_prop 273.0 MHz/V, 19.97 and 52.01 uA at pc 9), which benches/loop_values.inc now holds, give these
*   values 1.897 MHz of bandwidth and 0.90 dB of peaking at that pc (model/loop_design.py's response, the
*   model; the jitter bench printed 1.90 MHz); 2.0 MHz exactly would take C_int 59.7 pF, rp 12.63 kOhm and
*   C_p 1.47 pF, and the bandwidth trim (pc) is what moves the loop's bandwidth at a corner.
*   cint = 69.6 pF  C_int, cap_cmim from vint to vss, four in parallel, each w = l = 107.7u (17.4 pF:
*                 1.5 fF/um^2 of area plus 0.04 fF/um of edge). 46400 um^2 of MIM in all.
*   rp   = 12.2 kOhm  rppd from vprop to vcm, w = 1u, l = 47.15u. Body (bn) to vss.
*   An earlier sizing (40 pF, 10 kOhm, 2 pF) simulated, with this file alone (op and ac at 1 MHz), to
*   40.0 pF, 10.00 kOhm, 2.0 pF at typical; slow corner (wcs, 100 C) 44.0 pF, 11.15 kOhm, 2.2 pF; fast
*   corner (bcs, -20 C) 36.0 pF, 8.95 kOhm, 1.8 pF: about 10% either way, which the bandwidth trim absorbs.
*   cp   = 1.52 pF  cap_cmim from vprop (top plate) to vcm (bottom plate, whose parasitic to the
*                 substrate then sits on the low-impedance node), w = l = 31.8u.
*   Side of a square cap_cmim of value C: s = (-0.16 + sqrt(0.0256 + 6*C/1fF))/3 um.
*   rppd length for R: l = (R - 11 Ohm)/258.45 Ohm/um at w = 1u (the kit's model at typical, fitted).
* Wire loads (estimate, 0.1 fF/um): vint and vprop each about 100 um from the pumps: 10 fF.
*   Plain capacitors Cw*: the parasitics a layout would add, dropped once the block is drawn.
.subckt lf vint vprop vcm vss cint=69.6p rp=12.2k cp=1.52p
.param sint = {(-0.16 + sqrt(0.0256 + 6*cint/4*1e15))/3}
.param scp = {(-0.16 + sqrt(0.0256 + 6*cp*1e15))/3}
.param lrp = {(rp - 11)/258.45}
XCi1 vint vss cap_cmim w={sint*1u} l={sint*1u}
XCi2 vint vss cap_cmim w={sint*1u} l={sint*1u}
XCi3 vint vss cap_cmim w={sint*1u} l={sint*1u}
XCi4 vint vss cap_cmim w={sint*1u} l={sint*1u}
XRp vprop vcm vss rppd w=1u l={lrp*1u}
XCp vprop vcm cap_cmim w={scp*1u} l={scp*1u}
* --- estimated wire loads
Cwvi vint vss 10f
Cwvp vprop vss 10f
.ends lf
