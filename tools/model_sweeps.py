#!/usr/bin/env python3
"""macsig model sweeps."""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sndr  # noqa: E402

MODEL_SOURCES = ["model/model_tb.sv", "model/macsig_model.sv"]
SETTLE_CLOCKS = 256
RECORD_CLOCKS = 16384
JITTER_S = 40e-12
SEEDS = tuple((seed, 100 + seed) for seed in range(1, 9))
CLOCK_S = 31.25e-9
DROPPED = {"settle", "clocks", "bits", "in_amplitude", "jitter", "nrz", "noise_seed", "jitter_seed"}

BASE_DBFS = -6.02
AMPLITUDES_DBFS = (-80, -60, -40, -30, -20, -12, -9, BASE_DBFS, -4, -3, -2, -1, 0)
JITTERS_PS = (0, 10, 15, 20, 25, 30, 40, 50, 100, 150, 200, 300, 400, 600, 800, 1000, 1250, 1500, 2000)
LOSS_DB = 3.0
MISMATCHES_PCT = (0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5)

# Spectrum record, every bin up to the split and the largest of each log bucket above it
SPLIT_HZ = 1e6
BUCKETS = 160


class SweepError(RuntimeError):
    pass


def progress(text):
    print(f"model_sweeps: {text}", flush=True)


def corner_plusargs(run_folder):
    """Return the corner's plusargs from the bench's CBSS run, less those the sweeps set."""
    path = run_folder / "cbss_1.args"
    if not path.is_file():
        raise SweepError(f"{path} is missing: run the model bench at this corner first")
    plusargs = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if not line.startswith("+") or "=" not in line:
            raise SweepError(f"{path}: line {number} is not a plusarg: {line!r}")
        key, value = line[1:].split("=", 1)
        if key in DROPPED:
            continue
        if key != "curve":
            try:
                float(value)
            except ValueError:
                raise SweepError(f"{path}: line {number} gives +{key} the value {value!r}, not a number") from None
        plusargs[key] = value

    # Check what every point needs
    for key in ("k1", "k2", "tau1", "tau2", "mismatch", "in_hz"):
        if key not in plusargs:
            raise SweepError(f"{path} has no +{key}")
    curve = plusargs.get("curve")
    if curve and not Path(curve).is_file():
        raise SweepError(f"{path} names the static curve {curve}, which is missing")
    tone_bin = float(plusargs["in_hz"]) * RECORD_CLOCKS / sndr.FS_HZ
    if abs(tone_bin - round(tone_bin)) > 1e-9:
        raise SweepError(f"{path}: the tone at {plusargs['in_hz']} Hz is not coherent over {RECORD_CLOCKS} clocks")
    return plusargs, int(round(tone_bin))


def compile_model(work):
    build = work / "verilated"
    program = build / "Vmodel_tb"
    progress(f"compiling the model into {program}")
    command = ["verilator", "--binary", "-j", "1", "--top-module", "model_tb", "-Mdir", str(build)]
    done = subprocess.run(command + [str(ROOT / name) for name in MODEL_SOURCES], capture_output=True, text=True)
    if done.returncode != 0 or not program.is_file():
        raise SweepError(f"verilator failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return program


def full_scale(plusargs):
    """Return the corner's differential full scale, 2 R_in C_dac1 VREF fs."""
    return 2 * float(plusargs["tau1"]) * float(plusargs["k1"]) / CLOCK_S


class Runner:
    """Model runs in a work folder, each point measured once however often it is asked for."""

    def __init__(self, program, work, plusargs, tone_bin):
        self.program = program
        self.work = work
        self.plusargs = plusargs
        self.tone_bin = tone_bin
        self.names = {}

    def arguments(self, changes, seed):
        """Return the plusargs of one point, the sweep's changes ahead of the corner's."""
        noise_seed, jitter_seed = seed
        point = {**changes, "noise_seed": noise_seed, "jitter_seed": jitter_seed}
        lines = [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
                 for key, value in point.items()]
        lines += [f"+{key}={value}" for key, value in self.plusargs.items() if key not in point]
        return lines

    def name(self, arguments):
        key = tuple(arguments)
        if key not in self.names:
            self.names[key] = f"point_{len(self.names):03d}"
        return self.names[key]

    def run(self, arguments):
        """Run one point and return its bitstream's measurement."""
        name = self.name(arguments)
        bits = self.work / f"{name}.bits"
        command = [str(self.program)] + arguments
        command += [f"+settle={SETTLE_CLOCKS}", f"+clocks={RECORD_CLOCKS}", f"+bits={bits}"]
        (self.work / f"{name}.args").write_text("\n".join(command[1:]) + "\n")
        done = subprocess.run(command, cwd=self.work, capture_output=True, text=True, timeout=1200)
        (self.work / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "ones_density" not in done.stdout:
            raise SweepError(f"the model run {name} failed ({done.returncode}), see {self.work / name}.log")
        record = sndr.read_bitstream(bits, RECORD_CLOCKS)
        return record, sndr.measure(record, self.tone_bin)


def sweep_points(scale):
    """Return every sweep point as its sweep, its row key and the plusargs it changes."""
    points = []
    tone_v = scale * 10 ** (BASE_DBFS / 20)
    for dbfs in AMPLITUDES_DBFS:
        points.append(("amplitude", (dbfs,), {"in_amplitude": scale * 10 ** (dbfs / 20), "jitter": JITTER_S}))
    for feedback in ("cbss", "nrz"):
        for jitter_ps in JITTERS_PS:
            changes = {"in_amplitude": tone_v, "jitter": jitter_ps * 1e-12}
            if feedback == "nrz":
                changes["nrz"] = 1
            points.append(("jitter", (jitter_ps, feedback), changes))
    for mismatch_pct in MISMATCHES_PCT:
        points.append(("mismatch", (mismatch_pct,),
                       {"in_amplitude": tone_v, "jitter": JITTER_S, "mismatch": mismatch_pct / 100}))
    return points


def describe(sweep, row):
    if sweep == "amplitude":
        return f"{row[0]:.2f} dBFS"
    if sweep == "jitter":
        return f"{row[0]:g} ps {row[1]}"
    return f"{row[0]:g} %"


def loss_point(jitters_ps, sndrs_db):
    """Return where the SNDR first falls LOSS_DB below its 0 ps figure, with the points either side.

    The crossing is interpolated linearly in log(jitter), so it is None when the sweep never
    falls that far, or falls that far already at its first point after 0 ps.
    """
    order = np.argsort(jitters_ps)
    jitters_ps, sndrs_db = np.asarray(jitters_ps, float)[order], np.asarray(sndrs_db, float)[order]
    if jitters_ps[0] != 0:
        raise SweepError("the jitter sweep has no 0 ps point to measure the loss against")
    limit = sndrs_db[0] - LOSS_DB
    for index in range(1, len(jitters_ps)):
        if sndrs_db[index] > limit:
            continue
        low, high = float(jitters_ps[index - 1]), float(jitters_ps[index])
        if low == 0:
            return None, low, high
        fraction = (sndrs_db[index - 1] - limit) / (sndrs_db[index - 1] - sndrs_db[index])
        return float(np.exp(np.log(low) + fraction * (np.log(high) - np.log(low)))), low, high
    return None, float(jitters_ps[-1]), None


def write_csv(path, header, columns, rows):
    lines = [f"# {line}" for line in header] + [",".join(columns)]
    lines += [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {path}")


def statistics(values):
    return [f"{np.mean(values):.2f}", f"{np.min(values):.2f}", f"{np.max(values):.2f}"]


def decimate(freqs_hz, levels_dbfs):
    """Keep every bin up to the split, then the largest bin of each log-spaced bucket."""
    near = freqs_hz <= SPLIT_HZ
    kept_freqs, kept_levels = list(freqs_hz[near]), list(levels_dbfs[near])
    edges = np.geomspace(SPLIT_HZ, freqs_hz[-1], BUCKETS + 1)
    for low, high in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((freqs_hz > low) & (freqs_hz <= high))
        if inside.size:
            peak = inside[np.argmax(levels_dbfs[inside])]
            kept_freqs.append(freqs_hz[peak])
            kept_levels.append(levels_dbfs[peak])
    return np.array(kept_freqs), np.array(kept_levels)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="a model bench run folder (build/sweeps/run/spec/model/tt)")
    parser.add_argument("out_folder", type=Path, help="folder for the CSV files")
    parser.add_argument("--work", type=Path, help="folder for the compiled model and the bitstreams (OUT_FOLDER/work)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="model runs at once")
    arguments = parser.parse_args()
    run_folder = arguments.run_folder
    corner = run_folder.resolve().name
    work = (arguments.work or arguments.out_folder / "work").resolve()
    started = time.monotonic()

    try:
        # Set up the corner and the model
        plusargs, tone_bin = corner_plusargs(run_folder)
        arguments.out_folder.mkdir(parents=True, exist_ok=True)
        work.mkdir(parents=True, exist_ok=True)
        program = compile_model(work)
        runner = Runner(program, work, plusargs, tone_bin)
        progress(f"corner {corner} from {run_folder}, measured mismatch {float(plusargs['mismatch']) * 100:.3f} %")

        # Gather the distinct runs
        scale = full_scale(plusargs)
        progress(f"full scale {scale:.4f} V")
        points = sweep_points(scale)
        tasks = {}
        for sweep, row, changes in points:
            for seed in SEEDS:
                label = f"{sweep} {describe(sweep, row)}, seeds {seed[0]}/{seed[1]}"
                tasks.setdefault(tuple(runner.arguments(changes, seed)), label)
        for key in tasks:
            runner.name(list(key))
        progress(f"{len(points)} points over {len(SEEDS)} seeds, {len(tasks)} model runs on {arguments.jobs} jobs")

        # Run them, stopping at the first failure
        results = {}
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {pool.submit(runner.run, list(key)): key for key in tasks}
            pending = set(futures)
            while pending:
                done, pending = wait(pending, return_when=FIRST_EXCEPTION)
                for future in done:
                    if future.exception() is not None:
                        for other in pending:
                            other.cancel()
                        raise future.exception()
                    key = futures[future]
                    results[key] = future.result()
                    progress(f"[{len(results)}/{len(tasks)}] {tasks[key]}: {results[key][1]['sndr_db']:.2f} dB "
                             f"({runner.name(list(key))})")

        # Sum up each sweep over the seeds
        seeds = ", ".join(f"{noise}/{jitter}" for noise, jitter in SEEDS)
        mismatch = f"the corner's mismatch of {float(plusargs['mismatch']) * 100:.3f} %"
        header = [f"tools/model_sweeps.py on the model bench run {run_folder}, corner {corner}",
                  f"model, {RECORD_CLOCKS} clocks after {SETTLE_CLOCKS}, tone {plusargs['in_hz']} Hz, "
                  f"full scale {scale:.4f} V, "
                  f"SNDR to {sndr.BAND_HZ / 1e3:g} kHz over noise/jitter seeds {seeds}"]
        rows = {"amplitude": [], "jitter": [], "mismatch": []}
        jitter_means = {}
        for sweep, row, changes in points:
            measured = [results[tuple(runner.arguments(changes, seed))][1] for seed in SEEDS]
            sndrs = [result["sndr_db"] for result in measured]
            if sweep == "amplitude":
                tone = np.mean([result["tone_dbfs"] for result in measured])
                rows[sweep].append([f"{row[0]:.2f}", f"{changes['in_amplitude']:.6g}"] + statistics(sndrs)
                                   + [f"{tone:.2f}"])
            elif sweep == "jitter":
                rows[sweep].append([f"{row[0]:g}", row[1]] + statistics(sndrs))
                jitter_means.setdefault(row[1], []).append((row[0], float(np.mean(sndrs))))
            else:
                rows[sweep].append([f"{row[0]:g}"] + statistics(sndrs))
        write_csv(arguments.out_folder / "amplitude.csv",
                  header + [f"CBSS, {JITTER_S * 1e12:g} ps rms jitter, {mismatch}"],
                  ["amplitude_dbfs", "amplitude_v", "sndr_mean_db", "sndr_min_db", "sndr_max_db", "tone_dbfs"],
                  rows["amplitude"])
        write_csv(arguments.out_folder / "jitter.csv",
                  header + [f"{BASE_DBFS:.2f} dBFS, {mismatch}"],
                  ["jitter_ps", "feedback", "sndr_mean_db", "sndr_min_db", "sndr_max_db"], rows["jitter"])
        write_csv(arguments.out_folder / "mismatch.csv",
                  header + [f"CBSS, {BASE_DBFS:.2f} dBFS, {JITTER_S * 1e12:g} ps rms jitter"],
                  ["mismatch_pct", "sndr_mean_db", "sndr_min_db", "sndr_max_db"], rows["mismatch"])

        # Find each feedback's 3 dB point
        loss_rows, loss_notes = [], []
        for feedback, means in jitter_means.items():
            jitters_ps, sndrs_db = zip(*means)
            crossing_ps, low_ps, high_ps = loss_point(jitters_ps, sndrs_db)
            zero_db = sndrs_db[jitters_ps.index(0)]
            if crossing_ps is not None:
                percent = crossing_ps * 1e-12 / CLOCK_S * 100
                loss_rows.append([feedback, f"{zero_db:.2f}", f"{crossing_ps:.1f}", f"{percent:.3f}",
                                  f"{low_ps:g}", f"{high_ps:g}"])
                progress(f"{feedback} is {LOSS_DB:g} dB below its {zero_db:.2f} dB at {crossing_ps:.0f} ps rms, "
                         f"{percent:.2f} % of Ts, between the {low_ps:g} and {high_ps:g} ps points")
            elif high_ps is None:
                note = f"{feedback} stays within {LOSS_DB:g} dB of its 0 ps SNDR up to {low_ps:g} ps"
                loss_rows.append([feedback, f"{zero_db:.2f}", "", "", f"{low_ps:g}", ""])
                loss_notes.append(note)
                progress(f"{note}, so its {LOSS_DB:g} dB point is beyond the sweep")
            else:
                note = f"{feedback} is already {LOSS_DB:g} dB down at {high_ps:g} ps, the first point after 0 ps"
                loss_rows.append([feedback, f"{zero_db:.2f}", "", "", f"{low_ps:g}", f"{high_ps:g}"])
                loss_notes.append(note)
                progress(f"{note}, so its {LOSS_DB:g} dB point is below the sweep")
        write_csv(arguments.out_folder / "jitter_3db.csv",
                  header + [f"{BASE_DBFS:.2f} dBFS, {mismatch}",
                            f"jitter where the SNDR mean first falls {LOSS_DB:g} dB below its 0 ps figure, "
                            f"interpolated in log(jitter) between the points either side, Ts {CLOCK_S * 1e9:g} ns"]
                  + loss_notes,
                  ["feedback", "sndr_0ps_db", "jitter_ps", "jitter_pct_ts", "below_ps", "above_ps"], loss_rows)

        # Record the first seed's spectrum at the base point
        base = {"in_amplitude": scale * 10 ** (BASE_DBFS / 20), "jitter": JITTER_S}
        record, measured = results[tuple(runner.arguments(base, SEEDS[0]))]
        freqs_hz, levels_dbfs = decimate(*sndr.spectrum_dbfs(record))
        write_csv(arguments.out_folder / "spectrum.csv",
                  header[:1] + [f"model, CBSS, {BASE_DBFS:.2f} dBFS, {JITTER_S * 1e12:g} ps rms jitter, seeds "
                                f"{SEEDS[0][0]}/{SEEDS[0][1]}, every bin to {SPLIT_HZ / 1e6:g} MHz, then the "
                                f"largest of {BUCKETS} log buckets",
                                f"sndr_db = {measured['sndr_db']:.2f}"],
                  ["frequency_hz", "level_dbfs"],
                  [[f"{freq:.1f}", f"{level:.2f}"] for freq, level in zip(freqs_hz, levels_dbfs)])
    except (SweepError, sndr.SndrError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"spectrum run SNDR {measured['sndr_db']:.2f} dB")
    progress(f"done in {time.monotonic() - started:.0f} s wall, "
             f"{children.ru_utime + children.ru_stime:.0f} s CPU in the model runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
