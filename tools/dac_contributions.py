#!/usr/bin/env python3
"""Contribution of each device's mismatch to the half-period charge mismatch m.

A command bench (benches/blocks.toml, `make dac-contributions`). At the corner that
signoff hands it, with no mismatch drawn:

1. The dac bench (benches/dac.sp) runs as it is, and the comparator's output half a
   clock after each strobe gives the loop's bits. (The sign of y2 at the strobe is not
   enough: on a few millivolts the comparator can decide the other way.)
2. A replay deck is the same bench with the comparator fed those bits (a +-50 mV step
   half a clock after each strobe) instead of y2 after its first eight clocks, so that a
   shifted device changes the charge of the DAC steps but not the pattern of bits that
   the fit sorts. With the bits
   fixed the fit needs fewer steps, so the replay runs 33 clocks, 16 of them counted.
3. For every transistor, poly resistor and MIM capacitor in the modulator, the replay
   deck runs once with that device shifted by SHIFT_SIGMA of its own mismatch: the
   threshold by delvto, sigma = the kit's matching constant / sqrt(W L mult), a
   resistor's body or a capacitor's value by its relative sigma. tools/dac_fit.py reads
   m from each run, and the change from the unshifted replay, divided by SHIFT_SIGMA,
   is the device's one-sigma contribution.
4. The contributions are summed in quadrature over each matched group and over all,
   and written to contributions.csv and contributions.md in the run folder; the root
   sum is printed against the sigma that the seeded dac runs give.

The kit's mismatch is independent from device to device, so the root sum of the
one-sigma contributions estimates m's sigma as far as m is linear in each shift. Only
the threshold of each transistor is shifted: the kit's seeded mismatch also moves the
oxide thickness, which this table leaves out.
"""

import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_fit  # noqa: E402
from model_bench import ERROR, inline, netlist_files  # noqa: E402

ROOT = Path.cwd()
SOURCE = "benches/dac.sp"
SHIFT_SIGMA = float(os.environ.get("CONTRIBUTION_SHIFT", "3"))
REPLAY_V = 0.05
REPLAY_CYCLES = 33          # the bench's 16 clocks of settling and 16 counted steps
REPLAY_FROM = 8             # clocks that the loop decides itself before the recorded bits take over
CLOCK_S = 31.25e-9

# The kit's matching constants (models_global.spice and the special cells' mismatch files)
THRESHOLD_V_UM = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
    "sky130_fd_pr__pfet_01v8_hvt": 5.5e-3,
    "sky130_fd_pr__special_nfet_01v8": 3.356e-3,
    "sky130_fd_pr__special_pfet_01v8_hvt": 5.5e-3,
}
RES_HIGH_PO = 2.06e-2       # relative, per sqrt(um^2) of the body
RES_HIGH_PO_DW = 0.0        # the body's width as drawn; the kit's small corrections are left out
CAP_MIM = 4.7e-3            # relative, per sqrt(um^2)

# Matched groups, first match wins; the path is the instance path under the bench's xdut
GROUPS = [
    (r"^xcosine\.xdrive_[ab]\.", "cosine drivers"),
    (r"^xcosine\.x(filter|cap|couple)_[ab]", "cosine filters and coupling capacitors"),
    (r"^xcosine\.x(half_|bias_[ab]$)", "buffer input bias (VREF/2 and 700 kohm)"),
    (r"^xcosine\.xbuffer_[ab]\.x(pair_|tail_)", "buffer input pairs and tails"),
    (r"^xcosine\.xbuffer_[ab]\.x(sink|casc_n[12]|top|casc_p[12]|shield[12])", "buffer folds and mirrors"),
    (r"^xcosine\.xbuffer_[ab]\.x(out_|replica|steer|gate_p|clamp)", "buffer output stages"),
    (r"^xcosine\.xbuffer_[ab]\.x(link|comp)", "buffer link and compensation"),
    (r"^xcosine\.xbuffer_[ab]\.", "buffer biasing"),
    (r"^xcosine\.xdivider\.", "divider"),
    (r"^xcosine\.xdecouple", "VREF decoupling"),
    (r"^xclock\.", "clock generator (strobe, window and steering drivers)"),
    (r"^xint1\.xcore\.xarray\..*#eq$", "equaliser"),
    (r"^xint1\.xcore\.xarray\..*#steer$", "DAC1 steering gates"),
    (r"^xint1\.xcore\.xarray\..*#cdac$", "DAC1 capacitors"),
    (r"^xint1\.xcore\.xarray\.", "C_int1 capacitors"),
    (r"^xint1\.xcore\.xota\.", "OTA1"),
    (r"^xint1\.xcore\.xrin\.", "R_in"),
    (r"^xint2\.", "second integrator (OTA2, DAC2, R_2)"),
    (r"^xcomparator\.", "comparator"),
    (r"^xbias\.", "bias"),
]

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ContributionError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def number(text, scope):
    """Evaluate a netlist value: a number with a suffix, a parameter or a {braced} expression."""
    text = text.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}, "sqrt": math.sqrt, "max": max, "min": min, "floor": math.floor, "ceil": math.ceil, "abs": abs, "int": int}, scope))
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text, re.I)
    if match:
        return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)
    if text.lower() in scope:
        return float(scope[text.lower()])
    raise ContributionError(f"cannot read the value {text}")


def joined_lines(lines):
    out = []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def subcircuits(lines):
    """Return {name: (ports, defaults, body lines)} of every .subckt in the lines."""
    found, current = {}, None
    for line in joined_lines(lines):
        words = line.split()
        if words[0].lower() == ".subckt":
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[2:] if "=" in w)}
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, params, [])
        elif words[0].lower() == ".ends":
            if current:
                found[current[0]] = current[1:]
            current = None
        elif current:
            current[3].append(line)
    return found


def devices(subs, instance_lines):
    """Walk the hierarchy from the bench's xdut and return its mismatched primitives."""
    out = []

    def walk(path, name, scope, nets):
        if name not in subs:
            return
        ports, defaults, body = subs[name]
        local = dict(scope)
        for key, value in defaults.items():
            local.setdefault(key, number(value, local))
        for line in body:
            words = line.split()
            if words[0][0].lower() != "x":
                continue
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            plain = [w for w in words[1:] if "=" not in w]
            child, pins = plain[-1].lower(), plain[:-1]
            child_path = f"{path}.{words[0].lower()}"
            values = {k: number(v, local) for k, v in params.items()}
            if child in THRESHOLD_V_UM:
                if pins[0] == pins[2]:
                    continue                      # drain on source: a dummy that carries no current
                w, l, mult = values.get("w", 1.0), values.get("l", 1.0), values.get("mult", 1.0)
                if w > 1000:            # standard cells give w and l in micro-units of um
                    w, l = w * 1e-6, l * 1e-6
                gate = pins[1].lower()
                tag = "#eq" if gate in ("eq", "eqb") else "#steer" if gate in ("p", "pb", "n", "nb") else ""
                sigma = THRESHOLD_V_UM[child] / math.sqrt(w * l * mult)
                if child == "sky130_fd_pr__nfet_01v8":
                    sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
                inner = "m" + child
                out.append({"path": child_path, "tag": tag, "kind": "threshold", "model": child, "size": f"{w:g}/{l:g}",
                            "sigma": sigma, "alter": f"@m.{child_path}.{inner}[delvto]"})
            elif child.startswith("sky130_fd_pr__res_high_po"):
                width = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}[child[-4:]]
                l = values.get("l", 1.0)
                if pins[0] == pins[1]:
                    continue                      # a dummy with both ends on one net
                sigma = RES_HIGH_PO / math.sqrt(width * (l + 0.247))
                out.append({"path": child_path, "tag": "", "kind": "resistor", "model": child, "size": f"{width:g}/{l:g}",
                            "sigma": sigma, "alter": f"@r.{child_path}.x0.rbody[resistance]"})
            elif child == "sky130_fd_pr__cap_mim_m3_1":
                w, l = values.get("w", 1.0), values.get("l", 1.0)
                if pins[0] == pins[1]:
                    continue
                tag = "#cdac" if pins[1].lower() in ("vr", "vrb") else ""
                sigma = CAP_MIM / math.sqrt(w * l)
                out.append({"path": child_path, "tag": tag, "kind": "capacitor", "model": child, "size": f"{w:g}/{l:g}",
                            "sigma": sigma, "alter": f"@c.{child_path}.c1[capacitance]"})
            else:
                walk(child_path, child, {**local, **values}, pins)

    for line in instance_lines:
        words = line.split()
        if words[0].lower() == "xdut":
            walk("xdut", words[-1].lower(), {}, words[1:-1])
    for device in out:
        key = device["path"][len("xdut."):] + device["tag"]
        device["group"] = next((name for pattern, name in GROUPS if re.search(pattern, key)), "other")
    return out


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise ContributionError(f"{missing} is not set: run this bench through signoff") from None
        provided = netlist_files(self.netlist)
        self.body = inline(ROOT / SOURCE, provided)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    def text(self, body):
        return "\n".join([body[0], f'.include "{self.header}"', f'.include "{self.netlist}"'] + body[1:]) + "\n"

    def run(self, name, body, before_run=()):
        """Run a deck in a folder of its own and return dac_fit's figures."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        lines = list(body)
        index = next(i for i, line in enumerate(lines) if line.strip() == "run")
        lines[index:index] = list(before_run)
        deck = folder / "run.sp"
        deck.write_text(self.text(lines))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        errors = [m.group(0).strip() for m in ERROR.finditer(done.stdout + done.stderr)]
        if done.returncode != 0 or errors:
            raise ContributionError(f"{name}: ngspice failed ({'; '.join(errors[:3]) or done.returncode})")
        return dac_fit.fit(folder)


def nominal_bits(bench):
    """Run the bench as it is, with y2, Q and the strobe written, and return the strobe times and bits."""
    body = list(bench.body)
    index = next(i for i, line in enumerate(body) if line.strip() == "run")
    body[index - 1] = body[index - 1] + " v(xdut.y2p) v(xdut.y2n) v(xdut.q)"
    body[index + 1:index + 1] = ["let y2_wave = v(xdut.y2p) - v(xdut.y2n)", "let strobe_raw = v(xdut.strobe)",
                                 "let decision_raw = v(xdut.q)", "linearize y2_wave strobe_raw decision_raw",
                                 "wrdata bits_source.txt y2_wave strobe_raw decision_raw", "setplot tran1"]
    figures = bench.run("nominal", body)
    data = np.loadtxt(bench.folder / "nominal" / "bits_source.txt")
    time, y2, strobe, decision = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    rises = np.where((strobe[:-1] < bench.vdd / 2) & (strobe[1:] >= bench.vdd / 2))[0]
    rises = rises[time[rises] + CLOCK_S / 2 < time[-1]]
    later = np.searchsorted(time, time[rises] + CLOCK_S / 2)
    high = decision[later] > bench.vdd / 2
    # Q follows the sign of y2 wherever y2 is large; take the polarity from those strobes
    clear = np.abs(y2[rises]) > 0.02
    polarity = 1.0 if np.mean(high[clear] == (y2[rises][clear] > 0)) > 0.5 else -1.0
    bits = np.where(high, polarity, -polarity)
    disagree = int(np.sum(bits != np.sign(y2[rises])))
    return figures, time[rises], bits, np.abs(y2[rises]), disagree


def replay_body(bench, strobes, bits):
    """Return the bench's lines with the comparator fed the recorded bits."""
    points = [(0.0, REPLAY_V * bits[0])]
    for when, bit in zip(strobes, bits):
        change = when - CLOCK_S / 2 if when > CLOCK_S / 2 else 0.0
        points += [(change, points[-1][1]), (change + 0.2e-9, REPLAY_V * bit)]
    points = [p for i, p in enumerate(points) if i == 0 or p[0] > points[i - 1][0]]
    pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    body, inside = [], False
    for line in bench.body:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "macsig":
            inside = True
        if inside and words and words[0].lower() == "xcomparator":
            # The loop decides its own bits for the first REPLAY_FROM clocks, so y1 and y2 start where the
            # loop's did (a first bit that the start decides otherwise leaves y1 a whole step off for good),
            # and the recorded bits take over after that.
            body += ["xcomparator VDD VSS REPLAYP REPLAYN STROBE Q QB comparator",
                     "Vreplay_cm REPLAYN VSS 0.9", f"Vrecorded RECORDED VSS pwl({pwl})",
                     f"Breplay REPLAYP REPLAYN V = time < {REPLAY_FROM * CLOCK_S:.4e} ? V(Y2P, Y2N) : V(RECORDED)"]
            continue
        if words and words[0].lower() == ".ends":
            inside = False
        if re.match(r"(?i)^\.param\s+cycles\s*=", line):
            line = f".param cycles = {REPLAY_CYCLES}"
        body.append(line)
    return body


def main():
    try:
        bench = Bench()
        subs = subcircuits(bench.netlist.read_text().splitlines() + bench.body)
        found = devices(subs, [line for line in joined_lines(bench.body)])
        if not found:
            raise ContributionError("no device found under xdut")
        progress(f"{len(found)} devices")
        loop, strobes, bits, margins, disagree = nominal_bits(bench)
        progress(f"loop: m {loop['half_period_mismatch_pct']:+.4f}%, smallest |y2| at a strobe {1e3 * margins.min():.2f} mV,"
                 f" {disagree} decisions against the sign of y2")
        body = replay_body(bench, strobes, bits)
        reference = bench.run("replay", body)
        jobs = int(os.environ.get("CONTRIBUTION_JOBS", os.cpu_count() or 1))
        only = os.environ.get("CONTRIBUTION_ONLY")
        if only:
            found = [d for d in found if re.search(only, d["path"])]

        def one(item):
            index, device = item
            size = device["sigma"] * SHIFT_SIGMA
            if device["kind"] == "threshold":
                lines = [f"let shifted = {device['alter']} + {size:.6e}", f"alter {device['alter']} = $&shifted"]
            else:
                lines = [f"let shifted = {device['alter']} * {1 + size:.8f}", f"alter {device['alter']} = $&shifted"]
            try:
                figures = bench.run(f"shift_{index}", body, lines)
                device["dm_pct"] = (figures["half_period_mismatch_pct"] - reference["half_period_mismatch_pct"]) / SHIFT_SIGMA
                device["dcoef_pct"] = (figures["coefficient_error_pct"] - reference["coefficient_error_pct"]) / SHIFT_SIGMA
            except (ContributionError, dac_fit.FitError) as error:
                device["error"] = str(error)
            return device

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(one, enumerate(found)))
    except (ContributionError, dac_fit.FitError, OSError, ValueError) as error:
        print(f"error: dac contributions: {error}")
        return 1

    failed = [d for d in results if "error" in d]
    for device in failed:
        print(f"error: {device['path']}: {device['error']}")
    with open(bench.folder / "contributions.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "path", "kind", "model", "w/l", "sigma", "dm_pct_per_sigma", "dcoef_pct_per_sigma"])
        for d in results:
            writer.writerow([d["group"], d["path"], d["kind"], d["model"], d["size"], f"{d['sigma']:.4e}",
                             f"{d.get('dm_pct', float('nan')):.5f}", f"{d.get('dcoef_pct', float('nan')):.5f}"])
    groups = {}
    for d in results:
        if "dm_pct" in d:
            entry = groups.setdefault(d["group"], {"n": 0, "sum": 0.0, "top": d})
            entry["n"] += 1
            entry["sum"] += d["dm_pct"] ** 2
            if abs(d["dm_pct"]) > abs(entry["top"].get("dm_pct", 0)):
                entry["top"] = d
    total = math.sqrt(sum(g["sum"] for g in groups.values()))
    lines = ["| Matched group | Devices | Root sum of m per sigma, % | Largest device, % per sigma |", "|---|---|---|---|"]
    for name, g in sorted(groups.items(), key=lambda item: -item[1]["sum"]):
        top = g["top"]
        lines.append(f"| {name} | {g['n']} | {math.sqrt(g['sum']):.4f} | {top['path'][5:]} {top.get('dm_pct', 0):+.4f} |")
    lines.append(f"| all | {sum(g['n'] for g in groups.values())} | {total:.4f} | |")
    (bench.folder / "contributions.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)
    print(f"loop_mismatch_pct = {loop['half_period_mismatch_pct']:.6g}")
    print(f"replay_mismatch_pct = {reference['half_period_mismatch_pct']:.6g}")
    print(f"devices = {len(results)}")
    print(f"failed_devices = {len(failed)}")
    print(f"root_sum_pct = {total:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
