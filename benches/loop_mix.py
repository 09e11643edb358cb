"""The loop run with some blocks as behavioural stand-ins: the swap from behavioural blocks to transistors.

Writes a deck of benches/loop.sp in which each block named with --behavioural is the stand-in of
benches/behavioural/NAME.sp and every other block is the transistor subcircuit of blocks/NAME.sp, runs it in
plain ngspice at a corner, and measures it with benches/loop_post.py. This is a design tool for closing the
loop block by block (a block that breaks lock is found at its swap); sign-off runs benches/loop.sp through
signoff, with every block as transistors, and never this.

Usage: python3 benches/loop_mix.py [--behavioural ring,pfd,...|all] [--corner typ|slow|fast] [--out DIR]
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["bias", "refbuf", "pfd", "cp_int", "cp_prop", "lf", "v2i_int", "v2i_prop", "ring",
          "cml_div2", "div_dummy", "cml2cmos", "div5", "cml_buf", "ref2cml", "mpd_sampler"]
# The kit's corners as the limits file names them: (process, res, cap, hbt, vdd, vdd25, temp).
CORNERS = {"typ": ("tt", "typ", "typ", "typ", 1.2, 2.5, 27),
           "slow": ("ss", "wcs", "wcs", "wcs", 1.14, 2.375, 100),
           "fast": ("ff", "bcs", "bcs", "bcs", 1.26, 2.625, -20)}


def deck(behavioural, corner):
    process, res, cap, hbt, vdd, vdd25, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    dio = process if process in ("ss", "ff") else "tt"
    lines = [f"* loop run, behavioural: {', '.join(sorted(behavioural)) or 'none'}; corner {corner}",
             f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{cap}",
             f".lib {models}/cornerHBT.lib hbt_{hbt}", f".lib {models}/cornerDIO.lib dio_{dio}",
             f".temp {temp}", f".param vdd={vdd}", f".param vdd25={vdd25}",
             f".include {ROOT}/benches/behavioural/values.inc", f".include {ROOT}/benches/loop_values.inc"]
    for block in BLOCKS:
        folder = "benches/behavioural" if block in behavioural else "blocks"
        path = ROOT / folder / f"{block}.sp"
        if not path.is_file():
            raise SystemExit(f"{path.relative_to(ROOT)} does not exist: name {block} as behavioural or design it")
        lines.append(f".include {path}")
    body = (ROOT / "benches/loop.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)[1]
    return "\n".join(lines) + "\n" + body


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--behavioural", default="", help="blocks to stand in, comma-separated, or all")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    chosen = set(BLOCKS) if args.behavioural == "all" else {b for b in args.behavioural.split(",") if b}
    unknown = chosen - set(BLOCKS)
    if unknown:
        raise SystemExit(f"no such block: {', '.join(sorted(unknown))}")
    tag = "bhv-" + ("all" if chosen == set(BLOCKS) else "-".join(sorted(chosen)) or "none")
    out = Path(args.out or ROOT / "build/loop_mix" / f"{tag}-{args.corner}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(deck(chosen, args.corner))
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (out / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    env = os.environ | {"PDK": "ihp-sg13g2", "SIGNOFF_VDD": str(CORNERS[args.corner][4])}
    with open(out / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    if run.returncode != 0:
        raise SystemExit(f"ngspice failed ({run.returncode}); see {out / 'run.log'}")
    post = subprocess.run([sys.executable, str(ROOT / "benches/loop_post.py"), str(out)], env=env)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main())
