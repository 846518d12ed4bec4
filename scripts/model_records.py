# ----------------------------------------------------------------------------
# model_records.py    long linearity and calibration records of the model
# ----------------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------
VEXC_V       = 0.6
FEEDBACK_PF  = (0.75, 3.0)                 # 0.5 pF and 2 pF ranges
UNIT_FF      = 4.71
REST_PF      = 0.3
SPAN_PF      = (0.5, 2.0)
HELD_CODE    = 47
POINTS       = 257
RANGE_NAMES  = ("0.5 pF", "2 pF")

CASES        = 1000
CASE_SPAN_PF = 0.5
SEED         = 20261
SAMPLES      = 16
LIMIT_MV     = 30.0                        # output offset after calibration
LISTED       = 20                          # failing cases printed in full

CONFIG       = "signoff/bobrec.toml"
MODEL_TB     = ROOT / "model" / "frontend_model.sv"
RAMP_TB      = ROOT / "model" / "ramp_tb.sv"
CALIBRATE_TB = ROOT / "model" / "calibration_tb.sv"
SAR          = ROOT / "rtl" / "sar.sv"

RAMP_HEADER  = ["range", "code", "dc_pf", "transistors_v", "model_v", "input_cm_shift_mv"]


class RecordError(Exception):
    pass


def dac_pf(code, unit_ff=UNIT_FF):
    return 2.0 * (2.0 * code - 63.0) * unit_ff * 1e-3


def ideal_output(range_index, dc_pf, code=HELD_CODE):
    """The design transfer, VEXC / Cf x (dC - Ddac), in V."""
    return VEXC_V / FEEDBACK_PF[range_index] * (np.asarray(dc_pf, dtype=float) - dac_pf(code))


def ramp(range_index):
    span = SPAN_PF[range_index]
    return np.linspace(REST_PF - span, REST_PF + span, POINTS)


def worst(values):
    """The value of largest magnitude, with its sign; a tie goes to the
    positive one, so the order of the values never matters."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to judge")
    return float(max(values, key=lambda value: (abs(value), value)))


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def linearity(range_index, dc_pf, vout_v, code=HELD_CODE):
    """INL against the ideal and the end-point line, and DNL, of one ramp.

    Full scale is the ideal output's span over the ramp. DNL is each step
    between neighbouring points against the ideal step, in %.
    """
    dc_pf = np.asarray(dc_pf, dtype=float)
    vout_v = np.asarray(vout_v, dtype=float)
    if dc_pf.shape != vout_v.shape or dc_pf.ndim != 1 or dc_pf.size < 3:
        raise RecordError(f"a ramp needs at least 3 points of dC and output, got "
                          f"{dc_pf.size} and {vout_v.size}")
    if not (np.all(np.isfinite(dc_pf)) and np.all(np.isfinite(vout_v))):
        raise RecordError("a ramp holds a value that is not finite")
    order = np.argsort(dc_pf, kind="stable")
    dc_pf, vout_v = dc_pf[order], vout_v[order]
    if np.any(np.diff(dc_pf) <= 0.0):
        raise RecordError("a ramp repeats a dC point")

    ideal = ideal_output(range_index, dc_pf, code)
    full_scale = abs(ideal[-1] - ideal[0])
    slope = (vout_v[-1] - vout_v[0]) / (dc_pf[-1] - dc_pf[0])
    line = vout_v[0] + slope * (dc_pf - dc_pf[0])
    inl_ideal = vout_v - ideal
    inl_end = vout_v - line
    dnl = (np.diff(vout_v) / np.diff(ideal) - 1.0) * 100.0
    return {
        "dc_pf": dc_pf,
        "vout_v": vout_v,
        "ideal_v": ideal,
        "full_scale_v": full_scale,
        "inl_ideal_mv": inl_ideal * 1e3,
        "inl_end_mv": inl_end * 1e3,
        "dnl_pct": dnl,
        "worst_ideal_mv": worst(inl_ideal) * 1e3,
        "worst_ideal_pct": worst(inl_ideal) / full_scale * 100.0,
        "worst_end_mv": worst(inl_end) * 1e3,
        "worst_end_pct": worst(inl_end) / full_scale * 100.0,
        "worst_dnl_pct": worst(dnl),
        "gain_error_pct": (slope / (VEXC_V / FEEDBACK_PF[range_index]) - 1.0) * 100.0,
    }


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------
def read_status(stem):
    path = stem.with_suffix(".status")
    if not path.is_file():
        raise RecordError(f"{path}: missing, so the run has not ended")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise RecordError(f"{path}: unreadable exit status {text!r}")
    return int(text)


def read_minutes(stem):
    """CPU minutes from the time file, or None when it is missing."""
    path = stem.with_suffix(".time")
    if not path.is_file():
        return None
    lines = path.read_text().split("\n")
    lines = [line for line in lines if line.strip()]
    match = re.fullmatch(r"([\d.]+) ([\d.]+) ([\d.]+)", lines[-1].strip()) if lines else None
    if not match:
        return None
    return (float(match.group(2)) + float(match.group(3))) / 60.0


def bench_line(log, bench, where):
    """The figures signoff printed for a run, or the reason it gave instead."""
    match = re.search(rf"^{re.escape(bench)} {re.escape(where)}: (.*)$", log, re.MULTILINE)
    if not match:
        return {}, f"signoff printed no line for {bench} at {where}"
    text = match.group(1)
    figures = {}
    for item in text.split(", "):
        pair = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if not pair:
            return {}, text
        try:
            figures[pair.group(1)] = float(pair.group(2))
        except ValueError:
            figures[pair.group(1)] = pair.group(2)
    return figures, None


def row_lines(log):
    return [line.strip() for line in log.splitlines() if line.startswith("row ")]


def read_parameters(path):
    """The parameter list that the model bench writes, as a dict."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*\.(\w+)\s*\(\s*([^()\s]+)\s*\),?\s*", line)
        if not match:
            raise RecordError(f"{path}:{number}: unreadable {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    if not values:
        raise RecordError(f"{path}: no parameters")
    return values


def read_ramp_points(path):
    """The model bench's ramp: rows of range, code, dC, transistors and model."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != RAMP_HEADER:
        raise RecordError(f"{path}: header is not {' '.join(RAMP_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(RAMP_HEADER):
            raise RecordError(f"{path}:{number}: {len(fields)} fields")
        try:
            rng, code = int(fields[0]), int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable {' '.join(fields)!r}") from None
        if rng not in (0, 1) or not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: unreadable {' '.join(fields)!r}")
        rows.append((rng, code, *values))
    for rng in (0, 1):
        if sum(1 for row in rows if row[0] == rng) < 3:
            raise RecordError(f"{path}: fewer than 3 points in range {rng}")
    return rows


def model_run(runs, corner):
    """One model bench run: its status, figures, rows, parameters and ramp."""
    stem = runs / corner
    run = {"corner": corner, "status": None, "minutes": read_minutes(stem), "figures": {},
           "rows": [], "folder": stem / "spec" / "model" / corner, "failure": None,
           "parameters": None, "ramp": None}
    try:
        run["status"] = read_status(stem)
        log_path = stem.with_suffix(".log")
        if not log_path.is_file():
            raise RecordError(f"{log_path}: missing")
        log = log_path.read_text(errors="replace")
        run["rows"] = row_lines(log)
        run["figures"], reason = bench_line(log, "model", corner)
        if reason:
            raise RecordError(reason)
        run["parameters"] = read_parameters(run["folder"] / "model_params.svh")
        run["ramp"] = read_ramp_points(run["folder"] / "ramp_points.txt")
    except RecordError as error:
        run["failure"] = str(error)
    return run


def comparator_run(runs, corner="typical", samples=SAMPLES):
    """offset_mv of each mismatch sample of the comparator's run."""
    stem = runs / "comparator"
    run = {"status": None, "minutes": read_minutes(stem), "offsets": {}, "failure": None,
           "corner": corner}
    try:
        run["status"] = read_status(stem)
        for index in range(1, samples + 1):
            path = stem / "spec" / "comparator" / f"{corner}_sample_{index}" / "run.log"
            if not path.is_file():
                raise RecordError(f"{path}: missing")
            found = re.findall(r"^\s*offset_mv\s*=\s*(\S+)\s*$", path.read_text(errors="replace"),
                               re.MULTILINE)
            if len(found) != 1:
                raise RecordError(f"{path}: {len(found)} offset_mv lines")
            try:
                value = float(found[0])
            except ValueError:
                raise RecordError(f"{path}: unreadable offset_mv {found[0]!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: offset_mv is not finite")
            run["offsets"][index] = value
        if run["status"] != 0:
            raise RecordError(f"exit status {run['status']}")
    except RecordError as error:
        run["failure"] = str(error)
    return run


# ----------------------------------------------------------------------------
# Model simulation
# ----------------------------------------------------------------------------
def icarus(sources, params_folder, folder, image_name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} not found")
    # vvp runs in the work folder, so every path given to the tools is absolute
    shown = folder
    folder, params_folder = folder.resolve(), params_folder.resolve()
    image = folder / image_name
    build = subprocess.run(["iverilog", "-g2012", "-I", str(params_folder), "-o", str(image)]
                           + [str(source) for source in sources],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise RecordError(f"iverilog failed, see {shown / 'iverilog.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error:" in run.stdout:
        raise RecordError(f"vvp failed, see {shown / 'vvp.log'}")
    return run.stdout


def model_ramp(params_folder, folder):
    """Model outputs over the 257-point ramps of both ranges."""
    folder.mkdir(parents=True, exist_ok=True)
    points = [(rng, dc) for rng in (0, 1) for dc in ramp(rng)]
    (folder / "points.txt").write_text(
        "".join(f"{rng} {HELD_CODE} {dc:.9f}\n" for rng, dc in points))
    text = icarus([MODEL_TB, RAMP_TB], params_folder, folder, "ramp_tb.vvp")
    outputs = {}
    for line in text.splitlines():
        match = re.match(r"point (\d+) vout_v = (\S+)$", line)
        if match:
            outputs[int(match.group(1))] = float(match.group(2))
    if sorted(outputs) != list(range(len(points))):
        raise RecordError(f"the model gave {len(outputs)} of {len(points)} points")
    return [np.array([dc for rng, dc in points if rng == index]) for index in (0, 1)], \
           [np.array([outputs[k] for k, (rng, _) in enumerate(points) if rng == index])
            for index in (0, 1)]


def calibration_cases(mean_mv, sigma_mv, count=CASES, seed=SEED):
    """Rest imbalances and comparator offsets, fixed by the seed."""
    generator = np.random.default_rng(seed)
    imbalance = generator.uniform(-CASE_SPAN_PF, CASE_SPAN_PF, count)
    offset = generator.normal(mean_mv, sigma_mv, count)
    return imbalance, offset


def ideal_code(imbalance_pf, unit_ff=UNIT_FF):
    """The code of a rounding search with no offset and the given DAC unit,
    whose level 2 (2 D - 63) Cu lies nearest the imbalance.

    A level exactly between two codes goes to the upper one, as in the
    logic's own testbench around the model.
    """
    level = (np.asarray(imbalance_pf) / (2.0 * unit_ff * 1e-3) + 63.0) / 2.0
    return np.clip(np.floor(level + 0.5), 0, 63).astype(int)


def model_calibration(params_folder, folder, imbalance, offset):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cases.txt").write_text(
        "".join(f"{dc:.9f} {mv:.6f}\n" for dc, mv in zip(imbalance, offset)))
    text = icarus([MODEL_TB, SAR, CALIBRATE_TB], params_folder, folder, "calibration_tb.vvp")
    codes, outputs, stuck = {}, {}, []
    for line in text.splitlines():
        match = re.match(r"case (\d+) code (\d+) edges \d+ vout_v = (\S+)$", line)
        if match:
            codes[int(match.group(1))] = int(match.group(2))
            outputs[int(match.group(1))] = float(match.group(3))
        match = re.match(r"case (\d+) no_ready$", line)
        if match:
            stuck.append(int(match.group(1)))
    if len(codes) + len(stuck) != len(imbalance):
        raise RecordError(f"the calibration gave {len(codes) + len(stuck)} of {len(imbalance)} cases")
    return codes, outputs, stuck


def calibration_summary(imbalance, offset, codes, outputs, stuck, unit_ff=UNIT_FF):
    """Findings of the calibration cases. A step is judged against the ideal
    code at the DAC unit given, the design's difference is kept apart."""
    ideal = ideal_code(imbalance, unit_ff)
    design = ideal_code(imbalance)
    done = sorted(codes)
    difference = np.array([codes[k] - ideal[k] for k in done])
    design_difference = np.array([codes[k] - design[k] for k in done])
    residual_mv = np.array([outputs[k] * 1e3 for k in done])
    failing = []
    for k in done:
        reasons = []
        if abs(codes[k] - ideal[k]) > 1:
            reasons.append("code off by more than one step")
        if abs(outputs[k] * 1e3) > LIMIT_MV:
            reasons.append(f"offset over {LIMIT_MV:g} mV")
        if reasons:
            failing.append((k, imbalance[k], offset[k], codes[k], ideal[k], outputs[k] * 1e3,
                            ", ".join(reasons)))
    for k in stuck:
        failing.append((k, imbalance[k], offset[k], None, ideal[k], None, "no READY"))
    if not done:
        raise RecordError("no case finished")
    return {
        "cases": len(imbalance),
        "finished": len(done),
        "difference": {value: int(np.count_nonzero(difference == value))
                       for value in sorted(set(difference.tolist()))},
        "design_difference": (int(design_difference.min()), int(design_difference.max())),
        "outside_step": int(np.count_nonzero(np.abs(difference) > 1)),
        "over_limit": int(np.count_nonzero(np.abs(residual_mv) > LIMIT_MV)),
        "stuck": len(stuck),
        "mean_mv": float(np.mean(residual_mv)),
        "sigma_mv": float(np.std(residual_mv, ddof=1)) if residual_mv.size > 1 else 0.0,
        "least_mv": float(np.min(residual_mv)),
        "greatest_mv": float(np.max(residual_mv)),
        "worst_mv": worst(residual_mv),
        "failing": sorted(failing),
    }


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------
def draw_ramp(path, corner, results, transistor_rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = ("tab:blue", "tab:red")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 5.0), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": (3, 2)})
    for index in (0, 1):
        result = results[index]
        points = [row for row in transistor_rows if row[0] == index]
        dc = np.array([row[2] for row in points])
        transistors = np.array([row[3] for row in points])
        label = f"{RANGE_NAMES[index]} range"
        upper.plot(result["dc_pf"], result["vout_v"], color=colours[index], lw=1.2,
                   label=f"{label}, model")
        upper.plot(dc, transistors, "o", color=colours[index], ms=4, mfc="none",
                   label=f"{label}, transistors")
        lower.plot(result["dc_pf"], result["inl_ideal_mv"], color=colours[index], lw=1.2)
        lower.plot(dc, (transistors - ideal_output(index, dc)) * 1e3, "o",
                   color=colours[index], ms=4, mfc="none")
    upper.set_ylabel("output (V)")
    upper.set_title(f"Model at the {corner} corner's fitted parameters, code {HELD_CODE}",
                    fontsize=10)
    upper.legend(fontsize=8, loc="upper left")
    upper.grid(alpha=0.3)
    lower.set_ylabel("INL to ideal (mV)")
    lower.set_xlabel("dC (pF)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def number(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def fixed(value, places=3):
    return "-" if value is None else f"{value:.{places}f}"


def run_command(corner):
    return (f"signoff sim {CONFIG} model --corner {corner} --samples 0 -j 1 "
            f"--out build/model/{corner}")


def comparator_command(corner):
    return (f"signoff sim {CONFIG} comparator --corner {corner} --samples {SAMPLES} -j 1 "
            f"--out build/model/comparator")


def runs_section(runs, comparator):
    lines = ["## 1 Runs", "",
             "Each corner's parameters were fitted by one run of the model bench, and the "
             "comparator's offset spread comes from one run of its bench with "
             f"{SAMPLES} mismatch samples. The runs were made as listed below. The "
             "agreement row compares the model with the transistors over the bench's own "
             "nine-point ramp.", "",
             "| run | command | exit status | agreement row | CPU (min) |",
             "|---|---|---|---|---|"]
    for run in runs:
        row = "; ".join(line[4:] for line in run["rows"]) or "-"
        status = "-" if run["status"] is None else str(run["status"])
        if run["failure"]:
            row = f"**FAILED:** {run['failure']}"
        elif run["status"]:
            row = f"**{row}**"
        lines.append(f"| model, {run['corner']} | `{run_command(run['corner'])}` | {status} | "
                     f"{row} | {fixed(run['minutes'], 1)} |")
    status = "-" if comparator["status"] is None else str(comparator["status"])
    row = f"**FAILED:** {comparator['failure']}" if comparator["failure"] else "-"
    lines.append(f"| comparator, {comparator['corner']} | "
                 f"`{comparator_command(comparator['corner'])}` | {status} | {row} | "
                 f"{fixed(comparator['minutes'], 1)} |")
    missed = [run["corner"] for run in runs if run["status"] and not run["failure"]]
    if missed:
        lines += ["", f"The runs at the {' and '.join(missed)} "
                  f"corner{'s' if len(missed) > 1 else ''} exited with a failure (a missed "
                  "row above), and their parameters were still used below, so the model's "
                  "figures there are only as close to the transistors as that row says."]
    return lines


def linearity_section(runs, linear, figure_name, figure_corner):
    lines = ["## 2 Linearity", "",
             f"The model was run over {POINTS} points of dC in each range, "
             f"{REST_PF:g} pF +- {SPAN_PF[0]:g} pF in the 0.5 pF range and "
             f"{REST_PF:g} pF +- {SPAN_PF[1]:g} pF in the 2 pF range, with the code held at "
             f"{HELD_CODE}, through the model's ramp testbench. The ideal line is the design "
             f"transfer VEXC / Cf x (dC - Ddac) with Cf of {FEEDBACK_PF[0]:g} pF and "
             f"{FEEDBACK_PF[1]:g} pF and a unit of {UNIT_FF:g} fF, so Ddac is "
             f"{dac_pf(HELD_CODE):.5f} pF. Full scale is the ideal output's span over the "
             "ramp (0.8 V in both ranges). DNL is each step between neighbouring points "
             "against the ideal step. Every worst value keeps its sign.", "",
             "The model's figures at the parameters fitted in each corner's run of section 1 "
             "are given below.", "",
             "| corner | range | INL to ideal (mV) | (% FS) | INL to end points (mV) | (% FS) "
             "| DNL (%) | gain error (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        corner = run["corner"]
        if corner not in linear or isinstance(linear[corner], str):
            reason = linear.get(corner, run["failure"] or "not run")
            lines.append(f"| {corner} | both | **NOT RUN:** {reason} | | | | | |")
            continue
        for index in (0, 1):
            result = linear[corner][index]
            lines.append(f"| {corner} | {RANGE_NAMES[index]} | {result['worst_ideal_mv']:.3f} | "
                         f"{result['worst_ideal_pct']:.4f} | {result['worst_end_mv']:.2g} | "
                         f"{result['worst_end_pct']:.2g} | {result['worst_dnl_pct']:.4f} | "
                         f"{result['gain_error_pct']:.4f} |")
    lines += ["",
              "The only term of the model that bends the transfer is the amplifier's "
              "saturation, v = S tanh(A vin / S), which the feedback holds to a small "
              "part of the input, so the INL to the end points is small and the DNL "
              "stays near the gain error. The INL to the ideal line holds the gain error "
              "of the capacitors at the corner, the finite gain and the settling, "
              "together with the offsets that the bench fitted.", "",
              "For comparison, the same figures of the nine transistor points of each "
              "model bench run are given below. These come from the transistors, not from "
              "the model, and their DNL is taken over steps of 1/8 of the ramp.", "",
              "| corner | range | INL to ideal (mV) | (% FS) | INL to end points (mV) | (% FS) "
              "| DNL (%) | model against transistors (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        if not run["ramp"]:
            lines.append(f"| {run['corner']} | both | **NOT RUN:** {run['failure']} | | | | | |")
            continue
        for index in (0, 1):
            rows = [row for row in run["ramp"] if row[0] == index]
            result = linearity(index, [row[2] for row in rows], [row[3] for row in rows],
                               rows[0][1])
            error = worst([row[4] - row[3] for row in rows]) * 1e3
            lines.append(f"| {run['corner']} | {RANGE_NAMES[index]} | "
                         f"{result['worst_ideal_mv']:.3f} | {result['worst_ideal_pct']:.4f} | "
                         f"{result['worst_end_mv']:.3f} | {result['worst_end_pct']:.4f} | "
                         f"{result['worst_dnl_pct']:.3f} | {error:.3f} |")
    if figure_corner:
        lines += ["",
                  f"The figure below shows the model's output over both ramps at the "
                  f"{figure_corner} corner's fitted parameters (lines) with the nine "
                  f"transistor points of the same corner's model bench run (circles), and "
                  f"the INL to the ideal line of both below.", "",
                  f"![Model output and INL at the {figure_corner} corner]({figure_name})"]
    else:
        lines += ["", "No figure was drawn, because no corner gave a model ramp."]
    return lines


def calibration_section(comparator, calibration, imbalance_count):
    lines = ["## 3 Calibration at rest", ""]
    if comparator["failure"]:
        lines += [f"**NOT RUN:** the comparator's mismatch run gave no offsets "
                  f"({comparator['failure']}), so no case was calibrated.", ""]
        return lines
    offsets = np.array(list(comparator["offsets"].values()))
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    lines += [f"The SAR logic was run around the model in the 0.5 pF range for "
              f"{imbalance_count} rest imbalances drawn uniformly across "
              f"+-{CASE_SPAN_PF:g} pF (seed {SEED}), each calibrated from a reset. Each case "
              f"takes its own comparator offset from a normal distribution with the mean "
              f"({mean:.3f} mV) and standard deviation ({sigma:.3f} mV) of the "
              f"{len(offsets)} samples of the comparator's mismatch run at the "
              f"{comparator['corner']} corner (least {offsets.min():.3f} mV, greatest "
              f"{offsets.max():.3f} mV). The same cases were run at each corner's fitted "
              "parameters. The search rounds, so the ideal code is the one whose level "
              "2 (2 D - 63) Cu lies nearest the imbalance, with no offset and the DAC unit "
              "fitted at the corner, and a case more than one code from it is listed. "
              "The code recorded is the INP side's, which the INN side equals once READY "
              "is high. Because the sensor does not follow the MIM corner, the code also "
              f"moves away from the one that the design's {UNIT_FF:g} fF unit would give, "
              "so that difference is given as a range of its own. The residual offset is "
              "the output at rest at the first strobe after READY, and the specification's "
              "limit on it is "
              f"{LIMIT_MV:g} mV.", "",
              "The model's results at the parameters fitted in each corner's run of section 1 "
              "are given below.", "",
              "| corner | cases | code - ideal (cases) | outside one step | code - design "
              "code | residual mean (mV) | sigma (mV) | least (mV) | greatest (mV) "
              "| worst (mV) | over limit | no READY |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    failing = []
    for corner, summary in calibration.items():
        if isinstance(summary, str):
            lines.append(f"| {corner} | **NOT RUN:** {summary} | | | | | | | | | | |")
            continue
        spread = ", ".join(f"{value:+d}: {count}" for value, count in summary["difference"].items())
        low, high = summary["design_difference"]
        lines.append(f"| {corner} | {summary['cases']} | {spread} | {summary['outside_step']} | "
                     f"{low:+d} to {high:+d} | {summary['mean_mv']:.3f} | {summary['sigma_mv']:.3f} | "
                     f"{summary['least_mv']:.3f} | {summary['greatest_mv']:.3f} | "
                     f"{summary['worst_mv']:.3f} | {summary['over_limit']} | {summary['stuck']} |")
        failing += [(corner, *case) for case in summary["failing"]]
    lines.append("")
    if not any(isinstance(summary, dict) for summary in calibration.values()):
        lines.append("No case was calibrated.")
    elif failing:
        lines += [f"{len(failing)} cases fell outside one step, over the limit or never "
                  f"reached READY. The first {min(len(failing), LISTED)} are listed below.", "",
                  "| corner | case | imbalance (pF) | comparator (mV) | code | ideal | "
                  "residual (mV) | finding |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner, case, dc, mv, code, ideal, residual, reason in failing[:LISTED]:
            lines.append(f"| {corner} | {case} | {dc:.5f} | {mv:.3f} | "
                         f"{'-' if code is None else code} | {ideal} | {fixed(residual)} | "
                         f"{reason} |")
    else:
        lines.append("No case fell outside one step of the ideal code or over the limit, "
                     "and every case reached READY.")
    return lines


def document(command, runs, comparator, linear, calibration, figure_name, figure_corner):
    corners = ", ".join(run["corner"] for run in runs)
    lines = ["# Bobrec real-number model records", "",
             f"This page is generated by scripts/model_records.py, run by `{command}`. "
             "Edit the generator, never the page.", "",
             "The real-number model of the front end takes one conversion a cycle, with the "
             "output at the end of phi2 and the comparator's decision on it. Its parameters "
             "are fitted at a corner by the model bench from short block runs on "
             "transistors. The records below run the model far longer than CI can, at the "
             f"parameters fitted at each corner ({corners}) in the runs of section 1. Every "
             "figure in sections 2 and 3 comes from the model, except where a table says "
             "it comes from the transistors.", ""]
    lines += runs_section(runs, comparator) + [""]
    lines += linearity_section(runs, linear, figure_name, figure_corner) + [""]
    lines += calibration_section(comparator, calibration, CASES) + [""]
    lines += ["## 4 Not run", "",
              "The model holds no noise, no slew limit, no swing dependence of the output "
              "common mode and no charge left from one sample to the next, so none of "
              "these is in the "
              "records. The calibration was run in the 0.5 pF range only, with the "
              "comparator's offset as the only mismatch, and with the comparator's spread "
              f"from the {comparator['corner']} corner at every corner. The ramps hold the code "
              f"at {HELD_CODE}, so the DAC's own linearity over its codes is not recorded, "
              "and the transistors give nine points a range only."]
    missing = [run["corner"] for run in runs if run["failure"]]
    if missing:
        lines += ["", "No model record was made at the corners whose bench run failed "
                  f"({', '.join(missing)})."]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the real-number model")
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--command", default="make model-records")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--figure", type=Path, required=True)
    arguments = parser.parse_args(argv)

    work = arguments.runs / "records"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    runs = [model_run(arguments.runs, corner) for corner in arguments.corners]
    comparator = comparator_run(arguments.runs)
    failed = any(run["failure"] or run["status"] for run in runs) or bool(comparator["failure"])

    linear = {}
    for run in runs:
        if run["failure"]:
            continue
        try:
            dc, vout = model_ramp(run["folder"], work / run["corner"] / "linearity")
            linear[run["corner"]] = [linearity(index, dc[index], vout[index]) for index in (0, 1)]
        except RecordError as error:
            linear[run["corner"]] = str(error)
            failed = True

    calibration = {}
    if not comparator["failure"]:
        offsets = np.array(list(comparator["offsets"].values()))
        imbalance, offset = calibration_cases(float(np.mean(offsets)),
                                              float(np.std(offsets, ddof=1)))
        for run in runs:
            if run["failure"]:
                calibration[run["corner"]] = run["failure"]
                continue
            try:
                result = model_calibration(run["folder"], work / run["corner"] / "calibration",
                                           imbalance, offset)
                summary = calibration_summary(imbalance, offset, *result,
                                              unit_ff=run["parameters"]["CU_FF"])
                calibration[run["corner"]] = summary
                failed = failed or bool(summary["failing"])
            except RecordError as error:
                calibration[run["corner"]] = str(error)
                failed = True

    figure_corner = next((run["corner"] for run in runs
                          if isinstance(linear.get(run["corner"]), list)), None)
    if figure_corner:
        run = next(run for run in runs if run["corner"] == figure_corner)
        draw_ramp(arguments.figure, figure_corner, linear[figure_corner], run["ramp"])
    try:
        figure_name = arguments.figure.resolve().relative_to(arguments.output.resolve().parent)
    except ValueError:
        figure_name = arguments.figure
    arguments.output.write_text(document(arguments.command, runs, comparator, linear,
                                         calibration, figure_name, figure_corner))
    print(f"wrote {arguments.output}" + (" with failures" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
