"""The model bench: block runs at sign-off's corner, the model's figures from them, and
the model against a short transistor run of the whole circuit at code 128.

Run from the project's root as `python3 -m measure.model_bench` in place of a deck.
Every block deck runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in a folder of its
own under $SIGNOFF_DIR, side by side; no figure comes from another bench's files.
"""

import dataclasses
import json
import os
import re
import sys
import time

import numpy as np

from measure import bench, frames, model
from measure.records import RecordError, read_wrdata

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include ((?:ip|benches)/(\S+?)(?:\.sp|\.inc))$", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt (\S+)", re.MULTILINE | re.IGNORECASE)
PULSE_START = re.compile(r"^(\.ic .*?)=0\.45\b(.*)$", re.MULTILINE)

# P's level for the second pulse_edge run, near the bottom of the range
LOW_LEVEL = 0.02
AGREE_FROM_COUNT = 32
JOBS = 3

FILTER_FIGURES = ("r_load_mohm", "r_one_mohm", "r_two_mohm", "c_one_pf", "b_one_us", "b_two_us2", "f0_hz", "noise_uv")
RUNS = {
    "pulse_high": ("pulse_edge", ("dt_isolated_ns", "dt_merged_ns", "i_load_na", "i_off_na", "p_level_v")),
    "pulse_low": ("pulse_edge", ("dt_isolated_ns", "dt_merged_ns", "i_load_na", "i_off_na", "p_level_v")),
    "mirror": ("mirror", ("err_pct", "vsg_iref")),
    "ring": ("ring", ("f_fast_mhz", "f_slow_mhz")),
    "filter_fast": ("model_filter", FILTER_FIGURES),
    "filter_slow": ("model_filter", FILTER_FIGURES),
    "agree": ("model_agree", ()),
}


def listed_cells(netlist):
    try:
        with open(netlist) as handle:
            return {name.lower() for name in SUBCKT.findall(handle.read())}
    except OSError as error:
        raise bench.BenchError(f"cannot read the netlist {netlist}: {error}") from error


def block_deck(template, root, header, netlist, cells):
    """The deck with sign-off's header and cells; its own includes of those cells are dropped
    and the rest point into the project."""
    title, body = template.split("\n", 1)

    def include(match):
        if match.group(2).lower() in cells and match.group(1).startswith("ip/"):
            return ""
        return f".include {os.path.join(root, match.group(1))}"

    return f"{title}\n.include {header}\n.include {netlist}\n{INCLUDE.sub(include, body)}"


def variant(name, template):
    if name == "pulse_low":
        changed, count = PULSE_START.subn(lambda match: match.group(0).replace("=0.45", f"={LOW_LEVEL}"), template)
        if count != 1:
            raise bench.BenchError("pulse_edge.sp has no '.ic' line that starts the filter at 0.45 V")
        return changed
    if name.startswith("filter_"):
        speed = "1" if name == "filter_slow" else "0"
        changed, count = re.subn(r"^\.param slow=0$", f".param slow={speed}", template, flags=re.MULTILINE)
        if count != 1:
            raise bench.BenchError("model_filter.sp has no '.param slow=0' line")
        return changed
    return template


def figures(work, names):
    with open(os.path.join(work, "run.log"), errors="replace") as handle:
        found = FIGURE.findall(handle.read())
    values = {}
    for name, text in found:
        if name in names:
            if name in values:
                raise bench.BenchError(f"{os.path.basename(work)}: '{name}' printed twice")
            try:
                values[name] = float(text)
            except ValueError:
                raise bench.BenchError(f"{os.path.basename(work)}: unreadable {name} '{text}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise bench.BenchError(f"{os.path.basename(work)}: no {', '.join(missing)} in its log")
    return values


def run_all(folder, root, header, netlist):
    """Every block deck side by side, at most JOBS at once. A solver stop is retried as the
    whole-circuit benches retry (measure.bench.run_decks); any other failure ends the bench."""
    cells = listed_cells(netlist)
    retries = bench.retry_options(header)
    decks = {}
    for name, (deck, _) in RUNS.items():
        with open(os.path.join(root, "benches", f"{deck}.sp")) as handle:
            decks[name] = block_deck(variant(name, handle.read()), root, header, netlist, cells)

    pending = [(name, 0) for name in RUNS]
    running = {}
    while pending or running:
        while pending and len(running) < JOBS:
            name, attempt = pending.pop(0)
            deck = decks[name] if not attempt else bench.with_retry_options(decks[name], retries[attempt - 1])
            work = os.path.join(folder, name)
            # the Popen is kept: one dropped while its process runs is reaped by the next Popen
            process = bench.start(work, deck)
            running[process.pid] = (name, attempt, work, process)
        pid, status, usage = os.wait4(-1, os.WNOHANG)
        if not pid:
            time.sleep(bench.POLL_SECONDS)
            continue
        if pid not in running:
            continue
        name, attempt, work, _ = running.pop(pid)
        reason = bench.finish(work, status, usage, name if not attempt else f"{name}, retry {attempt}")
        if reason and bench.STOP_REASON in reason and attempt < len(retries):
            os.replace(os.path.join(work, "run.log"), os.path.join(work, f"stopped{attempt + 1}.log"))
            print(f"# {name}: the solver gave up; run again with {retries[attempt]}", flush=True)
            pending.append((name, attempt + 1))
        elif reason:
            raise bench.BenchError(f"{name}: {reason}")
    return {name: figures(os.path.join(folder, name), names) for name, (_, names) in RUNS.items()}


# the reference pin of mirror.sp and of the whole-circuit benches: 100 nA drawn, 1 GOhm to ground
PIN_CURRENT = 100e-9
PIN_RESISTANCE = 1e9


def mirror_current(block, vdd):
    """Output current of jt_mirror: the pin's resistance draws more through the diode."""
    return (PIN_CURRENT + (vdd - block["vsg_iref"]) / PIN_RESISTANCE) * (1 + block["err_pct"] / 100)


def parameters(values, vdd):
    """The model's parameters. The mirror bench sets the switched current, and the two
    pulse_edge runs its fall with the level of P, its leakage and the per-pulse errors."""
    high, low = values["pulse_high"], values["pulse_low"]
    scale = mirror_current(values["mirror"], vdd) / (high["i_load_na"] * 1e-9)
    output = model.Output(
        current_high=high["i_load_na"] * 1e-9 * scale,
        level_high=high["p_level_v"],
        current_low=low["i_load_na"] * 1e-9 * scale,
        level_low=low["p_level_v"],
        leakage=0.5 * (high["i_off_na"] + low["i_off_na"]) * 1e-9,
        dt_isolated=0.5 * (high["dt_isolated_ns"] + low["dt_isolated_ns"]) * 1e-9,
        dt_merged=0.5 * (high["dt_merged_ns"] + low["dt_merged_ns"]) * 1e-9,
    )
    if not output.level_high - output.level_low > 0.1:
        raise bench.BenchError(f"the two pulse_edge runs sit at {output.level_low:g} and {output.level_high:g} V")
    sections = {}
    for speed, frequency in (("fast", values["ring"]["f_fast_mhz"]), ("slow", values["ring"]["f_slow_mhz"])):
        block = values[f"filter_{speed}"]
        r_two = block["r_two_mohm"] * 1e6
        c_one = block["c_one_pf"] * 1e-12
        b_one, b_two = block["b_one_us"] * 1e-6, block["b_two_us2"] * 1e-12
        if min(block["r_load_mohm"], r_two, c_one, b_one, b_two) <= 0:
            raise bench.BenchError(f"{speed} filter: a resistance, capacitance or coefficient is not positive")
        sections[speed] = model.fitted(model.Filter(
            r_load=block["r_load_mohm"] * 1e6,
            r_one=block["r_one_mohm"] * 1e6,
            c_one=c_one,
            r_two=r_two,
            c_two=0.0,
            slot=1e-6 / frequency,
        ), b_one, b_two)
    return output, sections


PATTERN = 8


def slot_pattern(rises, first, last):
    """Mean length of each count modulo PATTERN over rises[first:last + 1], relative to the
    mean, after the straight-line trend of the settling bias is removed. Rise k starts count
    k - 1."""
    lengths = np.diff(rises[first:last + 1])
    counts = np.arange(first - 1, last - 1) % PATTERN
    if len(lengths) < 4 * PATTERN:
        raise frames.MeasurementError(f"{len(lengths)} slots for a slot pattern, {4 * PATTERN} needed")
    index = np.arange(len(lengths))
    trend = np.polyval(np.polyfit(index, lengths, 1), index)
    relative = lengths / trend
    pattern = np.array([relative[counts == phase].mean() for phase in range(PATTERN)])
    return tuple(pattern / pattern.mean())


def agreement(path, output, vdd):
    """The model's average load current over a window of the code-128 record, against the record's."""
    record = read_wrdata(path, ["v(frame)", "v(xdut.clk)", "v(xdut.p)", "iload"])
    t = record["time"]
    frame_rises = frames.rising_edges(t, record["v(frame)"], 0.3 * vdd, 0.7 * vdd)
    frame_rises = frame_rises[frame_rises >= frames.WATCH_FROM]
    if len(frame_rises) == 0:
        raise frames.MeasurementError("no FRAME rising edge after enable")
    rises = frames.rising_edges(t, record["v(xdut.clk)"], 0.3 * vdd, 0.7 * vdd)
    falls = frames.falling_edges(t, record["v(xdut.clk)"], 0.3 * vdd, 0.7 * vdd)
    rises = rises[int(np.argmin(np.abs(rises - frame_rises[0]))):]
    # rise k starts count k - 1; the window runs over whole pairs of slots and ends two slots
    # before the record does
    last_index = len(rises) - 3
    if (last_index - 1 - AGREE_FROM_COUNT) % 2:
        last_index -= 1
    first, last = rises[AGREE_FROM_COUNT + 1], rises[last_index]
    if last_index - 1 - AGREE_FROM_COUNT < 16:
        raise frames.MeasurementError(f"{last_index - 1 - AGREE_FROM_COUNT} slots in the agreement window, 16 needed")
    measured = frames.window_mean(t, record["iload"], first, last)
    inside = (t >= first) & (t <= last)
    weights = np.clip(record["iload"][inside], 0, None)
    level_on = float(np.sum(record["v(xdut.p)"][inside] * weights) / np.sum(weights))
    predicted = model.window_average(128, output, frame_rises[0], rises, falls, first, last, level_on)
    pattern = slot_pattern(rises, AGREE_FROM_COUNT + 1, last_index)
    return measured, predicted, last_index - 1 - AGREE_FROM_COUNT, level_on, pattern


def report(output, sections, values, vdd, folder):
    lines = []
    results = {}
    codes = {}
    for speed, section in sections.items():
        levels = model.transfer(output, section)
        inl, dnl, lsb = model.linearity(levels)
        latency = section.frame + section.slot
        tolerance = 0.5 * lsb
        up = model.settling(0, 255, output, section, tolerance, latency)
        down = model.settling(255, 0, output, section, tolerance, latency)
        ripple = model.ripple(127, output, section) / lsb
        noise = values[f"filter_{speed}"]["noise_uv"] * 1e-6 / lsb
        worst = int(np.argmax(np.abs(inl)))
        lines.append(f"# {speed}: slot {section.slot * 1e9:.1f} ns, LSB {lsb * 1e3:.5f} mV, worst INL at code {worst}, "
                     f"settling up {up * 1e3:.3f} ms and down {down * 1e3:.3f} ms, ripple at code 127 "
                     f"{ripple:.4f} LSB, resistor noise at VOUT {noise:.4f} LSB rms (an estimate from .noise)")
        results[f"inl_{speed}_lsb"] = float(np.max(np.abs(inl)))
        results[f"dnl_{speed}_lsb"] = float(np.max(np.abs(dnl)))
        results[f"settle_{speed}_ms"] = max(up, down) * 1e3
        results[f"ripple_{speed}_lsb"] = ripple
        results[f"noise_{speed}_lsb"] = noise
        codes[speed] = (levels, inl, np.concatenate(([0.0], dnl)))
    results["inl_lsb"] = max(results["inl_fast_lsb"], results["inl_slow_lsb"])

    with open(os.path.join(folder, "model_codes.csv"), "w") as handle:
        handle.write("code,level_fast_v,inl_fast_lsb,dnl_fast_lsb,level_slow_v,inl_slow_lsb,dnl_slow_lsb\n")
        for code in model.CODES:
            row = [codes[speed][column][code] for speed in ("fast", "slow") for column in range(3)]
            handle.write(f"{code}," + ",".join(f"{value:.8g}" for value in row) + "\n")
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump({"output": dataclasses.asdict(output), "fast": dataclasses.asdict(sections["fast"]),
                   "slow": dataclasses.asdict(sections["slow"]),
                   "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd}, handle, indent=1)
    return lines, results


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        values = run_all(folder, root, header, netlist)
        output, sections = parameters(values, vdd)
        print(f"# mirror current {mirror_current(values['mirror'], vdd) * 1e9:.4f} nA, pulse_edge "
              f"{values['pulse_high']['i_load_na']:.4f} nA with the same pin")
        print(f"# switched current {output.current_high * 1e9:.4f} nA at P = {output.level_high:.3f} V and "
              f"{output.current_low * 1e9:.4f} nA at {output.level_low:.3f} V, leakage {output.leakage * 1e12:.3f} pA, "
              f"dt {output.dt_isolated * 1e9:.4f} ns isolated and {output.dt_merged * 1e9:.4f} ns merged")
        for speed, section in sections.items():
            print(f"# {speed} filter: R_L {section.r_load / 1e6:.4f} MOhm, R1 {section.r_one / 1e6:.4f} MOhm, "
                  f"C1 {section.c_one * 1e12:.3f} pF, R2 {section.r_two / 1e6:.4f} MOhm, C2 {section.c_two * 1e12:.3f} pF "
                  f"(with the 100 fF input), frame {section.frame * 1e6:.2f} us")
        measured, predicted, slots, level_on, pattern = agreement(
            os.path.join(folder, "agree", "agree.dat"), output, vdd)
        sections["fast"] = dataclasses.replace(sections["fast"], pattern=pattern)
        print(f"# fast slots by count modulo {PATTERN}, relative: " + " ".join(f"{value:.5f}" for value in pattern)
              + "; slow-mode slots are taken as equal")
        lines, results = report(output, sections, values, vdd, folder)
        print("\n".join(lines))
        lsb_current = (model.level(255, output, sections["fast"]) - model.level(0, output, sections["fast"])) / (
            255 * sections["fast"].r_load)
        results["agree_lsb"] = abs(predicted - measured) / lsb_current
        print(f"# code 128 over {slots} slots of the transistor run: {measured * 1e9:.5f} nA measured, "
              f"{predicted * 1e9:.5f} nA from the model (P at {level_on:.3f} V while on), LSB {lsb_current * 1e9:.5f} nA")
        for name in ("inl_fast_lsb", "inl_slow_lsb", "dnl_fast_lsb", "dnl_slow_lsb", "inl_lsb", "settle_fast_ms",
                     "settle_slow_ms", "agree_lsb", "ripple_fast_lsb", "noise_fast_lsb", "noise_slow_lsb"):
            print(f"{name} = {results[name]:.5g}")
    except KeyError as error:
        print(f"bench failed: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, bench.BenchError, RecordError, frames.MeasurementError, model.ModelError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
