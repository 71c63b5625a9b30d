#!/usr/bin/env python3
"""Half-period mismatch m with the kit's seeded mismatch in one block at a time.

`make dac-blocks` first draws the dac bench at tt on SEEDS mismatch seeds
(`signoff sim signoff/macsig.toml dac --samples SEEDS`). For every block below, this
script copies each seed's run folder, switches the mismatch off in every other block
(`.param MC_MM_SWITCH=0` inside their subcircuits, so nested instances follow and the
chosen block keeps its draw), runs the deck in ngspice and reads m with tools/dac_fit.py.
The sigma of m over the seeds, block by block, is a contribution table by variance: the
blocks' mismatches are independent, so their variances add up to that of the whole part,
apart from the bench's own floor (the spread of m on one part with its pattern moved),
which every row carries.

With --floor F (the sigma of `make dac-floor`), it also prints the root sum with that floor
taken out of every block and counted once, which is what the whole part should read.

    dac_blocks.py DRAW_FOLDER OUT_FOLDER [--jobs N] [--seeds N] [--floor F]
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_fit  # noqa: E402

BLOCKS = {
    "clock generator": ["clockgen"],
    "first DAC array, R_in and bias": ["int1_array", "int1_rin", "bias"],
    "cosine reference": ["cosine_ref"],
    "comparator": ["comparator"],
    "OTA1": ["int1_ota"],
    "second integrator": ["int2"],
}
ALL = [name for names in BLOCKS.values() for name in names]


def run_one(draw, out, block, seed):
    source = draw / "spec" / "dac" / f"tt_sample_{seed}"
    folder = out / re.sub(r"\W+", "_", block).strip("_") / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = (source / "cells.spice").read_text()
    for name in ALL:
        if name in BLOCKS[block]:
            continue
        cells, count = re.subn(rf"(?m)^(\.subckt {name} .*)$", r"\1\n.param MC_MM_SWITCH=0", cells)
        if count != 1:
            raise RuntimeError(f"{source}/cells.spice holds {count} subcircuits {name}")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text((source / "run.sp").read_text())
    env = dict(os.environ, SPICE_USERINIT_DIR=str(draw / "spice"))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT, check=False)
    return block, seed, dac_fit.fit(folder)["half_period_mismatch_pct"]


def sigma(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("draw", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--floor", type=float, default=None, help="sigma of m on one part, in %%")
    args = parser.parse_args()
    draw = args.draw.resolve()
    whole = []
    for seed in range(1, args.seeds + 1):
        whole.append(dac_fit.fit(draw / "spec" / "dac" / f"tt_sample_{seed}")["half_period_mismatch_pct"])
    jobs = [(block, seed) for block in BLOCKS for seed in range(1, args.seeds + 1)]
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for block, seed, m in pool.map(lambda job: run_one(draw, args.out.resolve(), *job), jobs):
            results.setdefault(block, []).append(m)
    lines = ["| Mismatch only in | m: mean, sigma | Range |", "|---|---|---|"]
    total = 0.0
    for block in BLOCKS:
        mean, spread = sigma(results[block])
        total += spread ** 2
        lines.append(f"| {block} | {mean:+.4f}%, {spread:.4f}% | {min(results[block]):+.4f} to {max(results[block]):+.4f}% |")
    mean, spread = sigma(whole)
    lines.append(f"| root sum of the blocks | {math.sqrt(total):.4f}% | |")
    if args.floor is not None:
        net = total - len(BLOCKS) * args.floor ** 2 + args.floor ** 2
        if net < 0:
            print(f"dac_blocks: a floor of {args.floor}% is larger than the blocks' spread allows", file=sys.stderr)
            return 1
        lines.append(f"| root sum, the floor of {args.floor:.4f}% counted once | {math.sqrt(net):.4f}% | |")
    lines.append(f"| every block, the same seeds | {mean:+.4f}%, {spread:.4f}% | {min(whole):+.4f} to {max(whole):+.4f}% |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
