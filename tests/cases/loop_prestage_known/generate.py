"""Writes loop_ring.txt and loop_pump.txt: tables in the form that benches/loop_ring.sp and benches/loop_pump.sp
write, from a ring, pumps and a pfd of known values (below), for tests/test_loop_prestage.py.

The ring, at the 1.2 V supply (taps vdd x (0.3125 + 0.025 k)): band b at the search tap (0.585 V) at F7[b]; band 4's
curve f(v) = 1.965 GHz + 0.8 GHz/V (v - 0.585 V) + 0.3 GHz/V^2 (v - 0.585 V)^2, read at taps 8 and 9; K_prop 270 MHz/V
at tap 9 (its +0.1 V point 27 MHz above tap 9's).
The pumps and the pfd, cycle k of the deck's timeline at fb's edge tk = 10 k ns + 14 ns (the crossings written in ps
from it) with the reference e_k before it:
cp_int's charge a cycle is S (e - E_STATIC) near zero error (S = 21 uA, both sides) and Q1 + I_UP (e - 1 ns) at e of
+1 and +2 ns, -(Q1 + I_DN (|e| - 1 ns)) at -1 and -2 ns; cp_prop's likewise with its own currents, its charge near
zero error P_S (e - E_STATIC - PROP_LEAD) (zero PROP_LEAD later than cp_int's, as its switching charge leaves it); up rises 123 ps
after ref, dn 135 ps after fb, both fall 212 ps after the later rise; refbuf's delay 153 ps; the ladder's meter
LEAK less SHARE of cp_int's charge over the 10 ns cycle; vcm 0.6 V, vint 0.63 V.

    python3 tests/cases/loop_prestage_known/generate.py
"""

from pathlib import Path

VDD = 1.2
F7 = {7: 1.50e9, 6: 1.65e9, 5: 1.80e9, 4: 1.965e9, 3: 2.25e9}
K_PROP = 270e6
E_OFFSETS = [0, 0, 0, 0, 50e-12, -50e-12, 1e-9, 2e-9, -1e-9, -2e-9]
E_STATIC = -11.5e-12
S = 21e-6
I_UP, I_DN = 20.0e-6, 20.1e-6
P_UP, P_DN, P_S = 46.2e-6, 45.6e-6, 46.0e-6
PROP_LEAD = 3e-12
Q1 = 20.2e-15
LEAK, SHARE = 0.07e-9, 0.0047
T_REF_UP, T_FB_DN, T_OV, DREF = 123e-12, 135e-12, 212e-12, 153e-12


def tap(k):
    return VDD * (0.3125 + 0.025 * k)


def khz(f):
    """f less 2.0 GHz in kHz, as the deck writes it (here with more digits than its six)."""
    return f"{(f - 2.0e9) / 1e3:.6f}"


def band4(v):
    x = v - 0.585
    return 1.965e9 + 0.8e9 * x + 0.3e9 * x * x


def ring_rows():
    rows = ["kind band tap vint_v dvprop_v df_khz t_ns"]
    t = 60.0
    for b in (7, 6, 5, 4, 3):
        rows.append(f"0 {b} 7 {tap(7):.6f} 0 {khz(F7[b])} {t:.4f}")
        t += 3.0
    for k in (8, 9):
        rows.append(f"1 4 {k} {tap(k):.6f} 0 {khz(band4(tap(k)))} {t:.4f}")
        t += 16.0
    rows.append(f"2 4 9 {tap(9):.6f} 0.1 {khz(band4(tap(9)) + K_PROP * 0.1)} {t:.4f}")
    return rows


def charge(e, slope, i_up, i_dn, q1, static=E_STATIC):
    if abs(e) < 0.5e-9:
        return slope * (e - static)
    if e > 0:
        return q1 + i_up * (e - 1e-9)
    return -(q1 + i_dn * (-e - 1e-9))


def pump_rows(static=E_STATIC, leak=LEAK):
    rows = ["cycle e_nom_ps tk_ns t_refin_ps t_ref_ps t_fb_ps t_up_rise_ps t_up_fall_ps t_dn_rise_ps t_dn_fall_ps "
            "q_int_fc q_prop_fc i_ladder_na vcm_v vint_v vprop_v"]
    for k, e in enumerate(E_OFFSETS):
        t_fb = 14e-9 + 10e-9 * k
        t_ref = t_fb - e
        up_rise, dn_rise = t_ref + T_REF_UP, t_fb + T_FB_DN
        fall = max(up_rise, dn_rise) + T_OV
        q_int = charge(e, S, I_UP, I_DN, Q1, static)
        q_prop = charge(e, P_S, P_UP, P_DN, 2.3 * Q1, static + PROP_LEAD)
        i_l = leak - SHARE * q_int / 10e-9
        ps = [(x - t_fb) * 1e12 for x in (t_ref - DREF, t_ref, t_fb, up_rise, fall, dn_rise, fall)]
        rows.append(f"{k} {e * 1e12:.6g} {t_fb * 1e9:.4f} " + " ".join(f"{x:.4f}" for x in ps)
                    + f" {q_int * 1e15:.9g} {q_prop * 1e15:.9g} {i_l * 1e9:.9g} 0.6 0.63 0.6")
    return rows


def main():
    here = Path(__file__).resolve().parent
    (here / "loop_ring.txt").write_text("\n".join(ring_rows()) + "\n")
    (here / "loop_pump.txt").write_text("\n".join(pump_rows()) + "\n")


if __name__ == "__main__":
    main()
