"""The datasheet's curves, from the model bench's files of one sign-off run.

    python3 scripts/datasheet_plots.py build/signoff/jolt_trickle doc/datasheet

reads spec/model/CORNER/model_codes.csv and model_parameters.json for each corner that
the run has, and writes transfer.png, inl_dnl.png, ripple.png and settling.png.
"""

import csv
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_codes(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 256:
        raise SystemExit(f"{path}: {len(rows)} codes, 256 expected")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def read_parameters(path):
    with open(path) as handle:
        data = json.load(handle)
    return model.Output(**data["output"]), {speed: model.Filter(**data[speed]) for speed in ("fast", "slow")}


def transfer(runs, folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner, codes in runs.items():
        for speed, style in (("fast", "-"), ("slow", ":")):
            axis.plot(codes["code"], codes[f"level_{speed}_v"] * 1e3, style, label=f"{corner} {speed}")
    axis.set_xlabel("code")
    axis.set_ylabel("VOUT (mV)")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "transfer.png"), dpi=90)


def inl_dnl(runs, folder):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, codes in runs.items():
        for speed, style in (("fast", "-"), ("slow", ":")):
            axes[0].plot(codes["code"], codes[f"inl_{speed}_lsb"], style, label=f"{corner} {speed}")
            axes[1].plot(codes["code"], codes[f"dnl_{speed}_lsb"], style)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, ncol=3)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "inl_dnl.png"), dpi=90)


def ripple(output, sections, folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    section = sections["fast"]
    pieces = model.segments(127, output, section, model.level(127, output, section))
    times, levels, _ = model.waveform(pieces, section, model.periodic_state(pieces, section))
    _, _, lsb = model.linearity(model.transfer(output, section))
    axis.plot(times * 1e6, (levels - levels.mean()) / lsb)
    axis.set_xlabel("time in the frame (us)")
    axis.set_ylabel("VOUT - mean (LSB)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "ripple.png"), dpi=90)


def settling(output, sections, folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for speed, section in sections.items():
        latency = section.frame + section.slot
        start = model.segments(0, output, section, model.level(0, output, section))
        final = model.segments(255, output, section, model.level(255, output, section))
        window = 4e-3 if speed == "fast" else 14e-3
        frames = int(np.ceil(window / section.frame))
        _, _, state = model.waveform(model.run_for(start, latency), section, model.periodic_state(start, section),
                                     points=1)
        times, levels, _ = model.waveform(final * frames, section, state, points=16)
        times = np.concatenate(([0.0, latency], times + latency))
        levels = np.concatenate(([state[-1], state[-1]], levels))
        axis.plot(times * 1e3, levels * 1e3, label=speed)
    axis.set_xlabel("time from the code write (ms)")
    axis.set_ylabel("VOUT (mV)")
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "settling.png"), dpi=90)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: datasheet_plots.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER")
    run, folder = arguments
    runs = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "model_codes.csv")
        if os.path.exists(path):
            runs[corner] = read_codes(path)
    if "tt" not in runs:
        raise SystemExit(f"{run}: no model files at tt")
    os.makedirs(folder, exist_ok=True)
    output, sections = read_parameters(os.path.join(run, "spec", "model", "tt", "model_parameters.json"))
    transfer(runs, folder)
    inl_dnl(runs, folder)
    ripple(output, sections, folder)
    settling(output, sections, folder)
    print(f"{folder}: transfer.png and inl_dnl.png ({', '.join(runs)}), ripple.png and settling.png (tt)")


if __name__ == "__main__":
    main(sys.argv[1:])
