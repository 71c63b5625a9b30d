#!/usr/bin/env python3
"""SNDR of the transistor modulator against the model on the same input."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sndr  # noqa: E402
from model_bench import BenchError, Model  # noqa: E402

SETTLE_CLOCKS = 8
SPREAD_RUNS = 101


def model_args(folder):
    """Return the typical corner's parameters of a model bench run, without its record settings."""
    path = folder / "cbss_1.args"
    if not path.exists():
        raise sndr.SndrError(f"{path}: no model parameters; run the model bench first")
    skip = ("+settle=", "+clocks=", "+bits=", "+jitter=", "+nrz=", "+noise_seed=", "+jitter_seed=", "+in_")
    return [line for line in path.read_text().split() if not line.startswith(skip)]


def run_model(model, name, arguments, clocks):
    """Run the model on the given plusargs and return its bitstream."""
    plusargs = dict(argument[1:].split("=", 1) for argument in arguments)
    return sndr.read_bitstream(model.run(name, plusargs, SETTLE_CLOCKS, clocks), clocks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transistor_bits", type=Path)
    parser.add_argument("model_folder", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/long"))
    options = parser.parse_args()
    try:
        # Measure the transistor record
        transistors = sndr.read_bitstream(options.transistor_bits)
        clocks = len(transistors)
        print(f"transistor record: {clocks} clocks", file=sys.stderr)
        results = {"transistor": sndr.measure(transistors)}

        # Run the model on the same tone and length, quiet like the transient, then with its noise
        options.out.mkdir(parents=True, exist_ok=True)
        model = Model(options.out.resolve())
        base = model_args(options.model_folder)
        tone = ["+in_amplitude=0.5", "+in_hz=78125"]
        quiet = base + tone + ["+noise_in=0", "+noise_ref=0", "+offset1=0", "+jitter=0"]
        noisy = base + tone + ["+jitter=40e-12", "+noise_seed=1", "+jitter_seed=101"]
        for name, arguments in (("model_quiet", quiet), ("model_noise", noisy)):
            print(f"running {name}", file=sys.stderr)
            bits = run_model(model, name, arguments, clocks)
            results[name] = sndr.measure(bits)

        # One short record's SNDR scatters with the loop's exact trajectory, so the quiet model
        # also runs with small DC offsets, evenly spread over +-2 mV, to show that scatter.
        spread = []
        for index in range(SPREAD_RUNS):
            offset = -2e-3 + 4e-3 * index / (SPREAD_RUNS - 1)
            bits = run_model(model, "model_spread", quiet + [f"+in_dc={offset:.6e}"], clocks)
            spread.append(sndr.measure(bits)["sndr_db"])
    except (sndr.SndrError, BenchError) as error:
        print(f"transistor_sndr: {error}", file=sys.stderr)
        return 1

    for name, result in results.items():
        print(f"{name}_sndr_db = {result['sndr_db']:.2f}")
        print(f"{name}_tone_dbfs = {result['tone_dbfs']:.2f}")
        print(f"{name}_noise_uv_rms = {1e6 * result['noise_rms']:.1f}")
    print(f"band_bins = {results['transistor']['band_bins']}")
    print(f"model_quiet_offsets_min_db = {min(spread):.2f}")
    print(f"model_quiet_offsets_median_db = {sorted(spread)[len(spread) // 2]:.2f}")
    print(f"model_quiet_offsets_max_db = {max(spread):.2f}")
    print(f"gap_db = {results['model_quiet']['sndr_db'] - results['transistor']['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
