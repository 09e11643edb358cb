# The model's static phase error was not its benches'

**Seen.** In the whole run of f831946 the loop bench's model on the transistor run's timeline settled at +11.7
ps of static phase error (`settled_err_ps`, fb late positive, typical, model), where the transistors settle
near -9 ps (schematic): half of the loop's 20 ps lock error limit, and a start of the model's run that is not
the transistors'. A run of the model alone on that timeline (300 reference edges, the logic bench's typical set
`sim/logic_params.inc`, band 4, pc 6, 2026-12-21, model) gave the same +11.72 ps.

**Causes.**
1. Of the +11.72 ps, 10 ps (half the bridge's 20 ps edge) is how the timeline reads the model, not its loop. Its first fb edge is
   taken where `fbo` crosses half the supply, and `fbo` is the divider's digital fb through a dac_bridge with 20 ps
   edges: 10 ps after the edge that the model's pfd is clocked by. The reference's first edge is placed e0 before
   that crossing, so every error the timeline reads is 10 ps later than the pfd's. In the same run the pfd's own
   static error (up's width less dn's, from their crossings on the 20 ps print grid) was +1.55 ps; at typical
   (below) the timeline read +11.72 ps where up's and dn's means gave +2.32 ps (the -0.6 ps left lies within the fb
   edge's quantization on the 5 ps steps). This is in the bench loop's model run (`sim/loop_run.py`,
   model_run), outside the model; it is on the open list.
2. The model's pfd and integral pump settled where cp_int's up and dn currents balance over the pfd's overlap,
   T_ov (i_dn - i_up) / i_up: at typical (the pump and pfd benches of 2026-12-21, 216.5 ps of overlap) +3.67,
   +2.55 and -2.83 ps at vint 0.3, 0.6 and 0.9 V. The pump bench, with the real pfd driving cp_int, puts its
   static offset at -0.34, +1.88 and +8.72 ps (`offset_0pN_ps`): its charge per comparison holds the pumps'
   switching charge and the pfd's skew besides the currents' mismatch. The two differed by 0.7 ps at 0.6 V and
   by 11.6 ps at 0.9 V.
3. The model's pfd had a fixed 20 ps clock delay; the pfd bench's ref-to-up and fb-to-dn delays are 137.6 ps at
   typical.

**Fix.** cp_int in the model adds, while up and dn are both on, the current that makes its charge per comparison
zero at the pump bench's offset (`model/params.py`, overlap_current, over the model's own 20 ps edges; 383.7,
63.6 and -998.8 nA at vint 0.3, 0.6 and 0.9 V at typical), so that its static error follows the bench's over
vint. The pfd bench prints `ref_up_ps` and `fb_dn_ps`, whose mean (less the 11 ps the model adds after the clock)
is the model's clock delay. The model bench prints the static error that its cold start settles at
(`static_err_ps`, from up's and dn's means over 100 locked reference periods).

**What is left.** With both benches in the model, its static error is the pump bench's offset at the locked vint.
At typical the loop locks at vint 0.631 V, where the bench's offset (2.37 ps) and the former model's (2.46 ps)
happen to lie close: the model's pfd settles at +2.19 ps on the timeline before the fix and +2.32 ps after it
("The loop model", Results), and the timeline still reads +11.7 ps until its 10 ps is taken out. In band 5 of
the same sets (vint 0.860 V) the fix moves it from -1.68 to +7.16 ps, against the bench's +7.54 ps there. The
transistors' -9 ps lies some 11 ps from the pump bench's own offset: it is in neither block bench, whose pfd sees
60 ps edges behind 50 Ohm on both inputs, where the loop's comes from refbuf and div5. That difference is on the
open list for the pfd's and the loop's benches.
