#!/usr/bin/env python3
"""macsig model bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_fit  # noqa: E402
import sndr  # noqa: E402

ROOT = Path.cwd()
MODEL_SOURCES = ["model/model_tb.sv", "model/macsig_model.sv"]
OFFSET_SEEDS = 10
MISMATCH_SEEDS = 10
MISMATCH_CYCLES = 33        # the dac bench's 16 clocks of settling and 16 counted steps
TONE_HZ = 78125.0
JITTER_S = 40e-12
SEEDS = 8
VREF_V = 1.0
CLOCK_S = 31.25e-9
SETTLE_CLOCKS = 256
RECORD_CLOCKS = 16384

# Lines of an ngspice log that void a run
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|failed!|"
                   r"^Too (few|many) parameters for subcircuit", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def environment():
    """Return the run folder, header and netlist that signoff hands the command."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def netlist_files(netlist):
    """Return the circuit files whose subcircuits the netlist already holds."""
    text = netlist.read_text()
    names = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    files = set()
    pending = [ROOT / "circuits" / f"{name}.spice" for name in names]
    while pending:
        path = pending.pop().resolve()
        if path in files or not path.exists():
            continue
        files.add(path)
        for include in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", path.read_text()):
            pending.append(path.parent / include)
    return files


def inline(path, provided):
    """Return a deck's lines with its includes written out, less what the netlist provides."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+\"?([^\s\"]+)", line)
        if not match:
            lines.append(line)
            continue
        target = (ROOT / match[1]) if (ROOT / match[1]).exists() else (path.parent / match[1])
        if target.resolve() in provided:
            continue
        if not target.exists():
            raise BenchError(f"{path}: cannot find the include {match[1]}")
        lines += inline(target, provided)
    return lines


class Blocks:
    """Block runs of one corner, each a deck of the project through signoff's header and netlist."""

    def __init__(self):
        self.folder, self.header, self.netlist = environment()
        self.provided = netlist_files(self.netlist)

    def deck(self, name, source, header, params=None):
        """Write a deck in the run folder, with some of its .param values replaced, and return its path."""
        body = inline(ROOT / source, self.provided)
        for key, value in (params or {}).items():
            pattern = re.compile(rf"(?i)^\.param\s+{key}\s*=.*$")
            if not any(pattern.match(line) for line in body):
                raise BenchError(f"{source} has no .param {key}")
            body = [f".param {key} = {value}" if pattern.match(line) else line for line in body]
        title, body = body[0], body[1:]
        text = [title, f'.include "{header}"', f'.include "{self.netlist}"'] + body
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def run(self, name, source, seed=None, minutes=20, params=None):
        """Simulate one deck and return the figures that it prints."""
        header = self.header
        if seed is not None:
            header = self.folder / f"header_seed_{seed}.spice"
            text = self.header.read_text()
            text = re.sub(r"(?m)^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text)
            text = re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
            header.write_text(text)
        deck = self.deck(name, source, header, params)
        log = deck.with_suffix(".log")
        progress(f"simulating {source} as {deck.name}")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name}: ngspice ran past {minutes} minutes") from None
        log.write_text(done.stdout + done.stderr)
        errors = [match.group(0).strip() for match in ERROR.finditer(done.stdout + done.stderr)]
        if done.returncode != 0 or errors:
            raise BenchError(f"{deck.name}: ngspice failed ({'; '.join(errors[:3]) or done.returncode}), see {log}")
        figures = {}
        for key, value in FIGURE.findall(done.stdout):
            try:
                figures[key.lower()] = float(value)
            except ValueError:
                pass
        return figures

    def need(self, figures, source, *names):
        """Return the named figures of a run, failing on any that it did not print."""
        missing = [name for name in names if name not in figures]
        if missing:
            raise BenchError(f"{source} printed no {', '.join(missing)}")
        return [figures[name] for name in names]


def static_curve(folder):
    """Resample OTA1's static curve from the DC sweep onto an even grid for the model."""
    path = folder / "static_curve.txt"
    if not path.exists():
        raise BenchError(f"the static sweep wrote no {path.name}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 20:
        raise BenchError(f"{path.name} holds too few points")
    inputs, outputs = data[:, 0], data[:, 1]
    order = np.argsort(outputs)
    outputs, inputs = outputs[order], inputs[order]
    grid = np.linspace(outputs[0], outputs[-1], 257)
    errors = np.interp(grid, outputs, inputs)
    table = folder / "static_curve.model"
    lines = [f"{grid[0]:.9e} {grid[1] - grid[0]:.9e} {len(grid)}"] + [f"{value:.9e}" for value in errors]
    table.write_text("\n".join(lines) + "\n")
    slope = np.polyfit(outputs[np.abs(outputs) < 0.2], inputs[np.abs(outputs) < 0.2], 1)[0]
    return table, 1 / slope


def parameters(blocks, three_sigma=False):
    """Run every block that the model takes, and return its plusargs and a table of figures.

    With three_sigma, also run the dac bench on MISMATCH_SEEDS mismatch seeds and give m's sigma and
    m at its nominal magnitude plus three sigma.
    """
    figures = {}

    # DAC1 step, half-period mismatch, repeat charge and the steering against the plateau
    # Over 16 counted steps, as the seeded runs below, which keeps CI within its CPU time; the dac bench
    # itself reads the nominal m over 28 (row dac_half_period_nominal).
    dac = dac_run(blocks, "dac", cycles=MISMATCH_CYCLES)
    k1, mismatch, repeated, early, late, window = blocks.need(
        dac, "dac", "coefficient", "half_period_mismatch_pct", "repeat_charge_pct",
        "steer_after_plateau_start_ns", "steer_before_plateau_end_ns", "steer_window_ns")

    # Half-period mismatch over seeded mismatch, for a part at three sigma
    # Sixteen counted steps, which keep CI's CPU time down, gave the same sigma over 30 seeds at tt as 48
    # (0.026%), each seed within 0.01% rms of its longer reading (doc/failures.md).
    if three_sigma:
        mismatches = []
        for seed in range(1, MISMATCH_SEEDS + 1):
            mismatches.append(dac_run(blocks, f"dac_{seed}", seed, MISMATCH_CYCLES)["half_period_mismatch_pct"])
        mismatch_sigma = float(np.std(mismatches, ddof=1))
        figures.update(mismatch_sigma_pct=mismatch_sigma,
                       mismatch_3sigma_pct=math.copysign(abs(mismatch) + 3 * mismatch_sigma, mismatch))
    plateau = (early + late + window) / 2
    skew = (early - late) / 2
    strobe = early - plateau

    # Time constants and the DAC2 step, scaled by DAC1's measured over its capacitive gain
    gains = blocks.run("integrators", "benches/integrators_ac.sp")
    tau1, tau2, dac1_gain, dac2_gain = blocks.need(gains, "integrators_ac", "tau1_ns", "tau2_ns",
                                                   "dac1_gain", "dac2_gain")
    k2 = dac2_gain * k1 / dac1_gain

    # Loop crossovers and OTA2's loaded gain
    loop1 = blocks.run("int1_loop", "benches/int1_loop.sp")
    (ugf1,) = blocks.need(loop1, "int1_loop", "dm_ugf_mhz")
    loop2 = blocks.run("int2_loop", "benches/int2_loop.sp")
    ugf2, gain2_db = blocks.need(loop2, "int2_loop", "dm_ugf_mhz", "ota_gain_db")

    # OTA1's static curve under its load
    blocks.run("int1_static", "benches/int1_static.sp")
    curve, gain1 = static_curve(blocks.folder)

    # OTA1's offset, three sigma over seeded mismatch
    offsets = []
    for seed in range(1, OFFSET_SEEDS + 1):
        run = blocks.run(f"int1_offset_{seed}", "benches/int1_offset.sp", seed=seed)
        offsets += blocks.need(run, "int1_offset", "input_offset_mv")
    offset_sigma = float(np.std(offsets, ddof=1))

    # Noise of R_in and OTA1, and of the cosine buffers on their plateaus
    (noise_in,) = blocks.need(blocks.run("int1_noise", "benches/int1_noise.sp"), "int1_noise", "noise_in_uv")
    (noise_ref,) = blocks.need(blocks.run("buffer_noise", "benches/buffer_noise.sp"), "buffer_noise", "folded_uv")

    # Comparator delay for a 1 mV input
    (decision,) = blocks.need(blocks.run("comparator", "benches/comparator.sp"), "comparator", "decision_ns")

    figures.update(k1=k1, k2=k2, mismatch_pct=mismatch, repeat_charge_pct=repeated, tau1_ns=tau1, tau2_ns=tau2,
                   ugf1_mhz=ugf1, ugf2_mhz=ugf2, gain1=gain1, gain2_db=gain2_db, offset_sigma_mv=offset_sigma,
                   noise_in_uv=noise_in, noise_ref_uv=noise_ref, plateau_ns=plateau, skew_ns=skew,
                   strobe_ns=strobe, decision_ns=decision)
    plusargs = {
        "k1": k1, "k2": k2, "mismatch": mismatch / 100, "repeated": repeated / 100,
        "tau1": tau1 * 1e-9, "tau2": tau2 * 1e-9, "ugf1": ugf1 * 1e6, "ugf2": ugf2 * 1e6,
        "gain1": gain1, "gain2": 10 ** (gain2_db / 20), "curve": str(curve),
        "offset1": 3 * offset_sigma * 1e-3, "noise_in": noise_in * 1e-6, "noise_ref": noise_ref * 1e-6,
        "plateau": plateau * 1e-9, "skew": skew * 1e-9, "strobe": strobe * 1e-9, "decision": decision * 1e-9,
    }
    return plusargs, figures


def dac_run(blocks, name, seed=None, cycles=None):
    """Run the dac bench and fit the steps that it wrote, as its post script does."""
    waves = blocks.folder / "dac_waves.txt"
    waves.unlink(missing_ok=True)
    figures = blocks.run(name, "benches/dac.sp", seed=seed, params={"cycles": cycles} if cycles else None)
    try:
        figures.update(dac_fit.fit(blocks.folder))
    except dac_fit.FitError as error:
        raise BenchError(f"{name}: dac fit: {error}") from None
    waves.rename(blocks.folder / f"{name}_waves.txt")
    return figures


class Model:
    """The real-number model, compiled once into the run folder by Verilator or Icarus."""

    def __init__(self, folder, simulator="verilator"):
        self.folder = folder
        sources = [str(ROOT / source) for source in MODEL_SOURCES]
        progress(f"compiling the model with {simulator}")
        if simulator == "verilator":
            build = folder / "verilated"
            self.command = [str(build / "Vmodel_tb")]
            compile_command = ["verilator", "--binary", "-j", "1", "--top-module", "model_tb", "-Mdir", str(build)]
        else:
            self.command = ["vvp", "-n", str(folder / "model.vvp")]
            compile_command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp")]
        done = subprocess.run(compile_command + sources, capture_output=True, text=True, cwd=folder)
        if done.returncode != 0 or not Path(self.command[-1]).exists():
            raise BenchError(f"{simulator} failed: {(done.stdout + done.stderr).strip()[-600:]}")

    def run(self, name, plusargs, settle, clocks):
        """Run the model and return its bitstream's file."""
        bits = self.folder / f"{name}.bits"
        arguments = [f"+{key}={value}" for key, value in plusargs.items()]
        arguments += [f"+settle={settle}", f"+clocks={clocks}", f"+bits={bits}"]
        progress(f"running the model: {name}")
        (self.folder / f"{name}.args").write_text("\n".join(arguments) + "\n")
        try:
            done = subprocess.run(self.command + arguments, cwd=self.folder, capture_output=True, text=True,
                                  timeout=1200)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the model run {name} ran past 20 minutes") from None
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "ones_density" not in done.stdout:
            raise BenchError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
        return bits

    def sndr(self, name, plusargs, seeds):
        """Return the SNDR over several noise and jitter seeds, with the noise powers averaged."""
        tone = noise = 0.0
        for seed in range(1, seeds + 1):
            run = {**plusargs, "noise_seed": seed, "jitter_seed": 100 + seed}
            bits = self.run(f"{name}_{seed}", run, SETTLE_CLOCKS, RECORD_CLOCKS)
            result = sndr.measure(sndr.read_bitstream(bits, RECORD_CLOCKS))
            tone += 10 ** (result["tone_dbfs"] / 10)
            noise += 10 ** ((result["tone_dbfs"] - result["sndr_db"]) / 10)
        return {"sndr_db": 10 * math.log10(tone / noise), "tone_dbfs": 10 * math.log10(tone / seeds)}


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)


def full_scale(plusargs):
    """Return the differential full scale 2 R_in C_dac1 VREF fs of this corner's blocks."""
    return 2 * plusargs["tau1"] * plusargs["k1"] * VREF_V / CLOCK_S


def main():
    # With --three-sigma (bench model_3sigma) the bench also takes m's sigma over seeded dac runs and runs the
    # model with m at its nominal magnitude plus three sigma; without it (bench model) it runs neither, so the
    # planted R_2 fault, which reruns the model bench, does not rerun the seeded runs.
    three_sigma = "--three-sigma" in sys.argv[1:]
    try:
        blocks = Blocks()
        plusargs, figures = parameters(blocks, three_sigma)
        model = Model(blocks.folder)

        # Tone at -6 dBFS of this corner's full scale, with and without jitter, then NRZ feedback
        scale = full_scale(plusargs)
        tone = {"in_amplitude": scale / 2, "in_hz": TONE_HZ}
        cbss = model.sndr("cbss", {**plusargs, **tone, "jitter": JITTER_S}, SEEDS)
        if three_sigma:
            part = {**plusargs, "mismatch": figures["mismatch_3sigma_pct"] / 100}
            cbss_3sigma = model.sndr("cbss_3sigma", {**part, **tone, "jitter": JITTER_S}, SEEDS)
        else:
            quiet = model.sndr("cbss_no_jitter", {**plusargs, **tone, "jitter": 0.0}, SEEDS)
            nrz = model.sndr("nrz", {**plusargs, **tone, "jitter": JITTER_S, "nrz": 1}, SEEDS)
    except (BenchError, sndr.SndrError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    print_figures({"full_scale_v": scale, "tone_dbfs": cbss["tone_dbfs"], "band_bins": int(RECORD_CLOCKS * sndr.BAND_HZ / sndr.FS_HZ),
                   "seeds": SEEDS})
    if three_sigma:
        print_figures({"sndr_db": cbss["sndr_db"], "sndr_3sigma_db": cbss_3sigma["sndr_db"]})
    else:
        print_figures({"sndr_nrz_db": nrz["sndr_db"], "sndr_db": cbss["sndr_db"], "sndr_no_jitter_db": quiet["sndr_db"],
                       "nrz_gap_db": cbss["sndr_db"] - nrz["sndr_db"]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
