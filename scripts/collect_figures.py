# ----------------------------------------------------------------------------
# collect_figures.py    figure tables of the crossing, record and mismatch runs
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bobrec.limits.toml"
TABLE  = ROOT / "crossings" / "table.toml"

NAME_LINE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|targ)=.*)?$")
NOT_FINITE = re.compile(r"^([-+]?(?:nan|inf))$", re.IGNORECASE)
ROW_LINE   = re.compile(r"^row (\w+), ([^:]+?)(?: on the \w+)?:")
TIME_LINE  = re.compile(r"^([\d.]+) ([\d.]+) ([\d.]+)$")


class CollectError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading one run
# ----------------------------------------------------------------------------
def parse_figures(text, source="log"):
    """Every `name = number` line, as lists of values in the order printed."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = NAME_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        value = NUMBER.match(token) or NOT_FINITE.match(token)
        if not value:
            raise CollectError(f"{source}:{number}: cannot read {line.strip()!r}")
        figures.setdefault(name, []).append(float(value.group(1)))
    return figures


def folder_figures(folder):
    figures = {}
    for path in sorted(folder.glob("run.log")) + sorted(folder.glob("post.log")):
        for name, values in parse_figures(path.read_text(errors="replace"), path).items():
            figures.setdefault(name, []).extend(values)
    return figures


def parse_rows(text):
    """signoff's verdict on each row: met, missed, or what it printed instead."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise CollectError(f"cannot read the row line {line.strip()!r}")
        rows[match.group(1)] = match.group(2)
    return rows


def run_outcome(log, bench, where):
    """None when signoff printed the run's figures, else the reason it gave."""
    match = re.search(rf"^{re.escape(bench)} {re.escape(where)}: (.*)$", log, re.MULTILINE)
    if not match:
        return None
    return None if re.match(r"\w+=", match.group(1)) else match.group(1)


def parse_time(path):
    if not path.is_file():
        raise CollectError(f"{path}: file missing")
    lines = path.read_text().strip().splitlines()
    match = TIME_LINE.match(lines[-1]) if lines else None
    if not match:
        raise CollectError(f"{path}: cannot read the time")
    wall, user, system = (float(group) for group in match.groups())
    return wall, user + system


def read_status(path):
    if not path.is_file():
        raise CollectError(f"{path}: file missing, so the run has not ended")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise CollectError(f"{path}: cannot read the exit status {text!r}")
    return int(text)


def read_log(path):
    if not path.is_file():
        raise CollectError(f"{path}: file missing")
    return path.read_text(errors="replace")


def read_run(stem, bench, corner):
    """One signoff sim run: STEM.status, STEM.time, STEM.log and the folder STEM."""
    status = read_status(stem.with_suffix(".status"))
    wall, cpu = parse_time(stem.with_suffix(".time"))
    log = read_log(stem.with_suffix(".log"))
    run = {"status": status, "wall": wall, "cpu": cpu, "rows": parse_rows(log), "figures": {},
           "failure": run_outcome(log, bench, corner)}
    if run["failure"] is None:
        run["figures"] = folder_figures(stem / "spec" / bench / corner)
        if not run["figures"]:
            run["failure"] = f"no figure printed (exit status {status})"
    if run["failure"] is None and status and all(verdict == "met" for verdict in run["rows"].values()):
        run["failure"] = f"exit status {status} with every row met"
    return run


def read_samples(stem, bench, corner, count):
    """Each mismatch sample of one signoff sim run with samples."""
    status = read_status(stem.with_suffix(".status"))
    wall, cpu = parse_time(stem.with_suffix(".time"))
    log = read_log(stem.with_suffix(".log"))
    samples = {}
    for index in range(1, count + 1):
        where = f"{corner}_sample_{index}"
        failure = run_outcome(log, bench, where)
        figures = {} if failure else folder_figures(stem / "spec" / bench / where)
        if not failure and not figures:
            failure = "no figure printed"
        samples[index] = {"figures": figures, "failure": failure}
    nominal = stem / "spec" / bench / corner
    nominal = {"figures": folder_figures(nominal) if nominal.is_dir() else {},
               "failure": run_outcome(log, bench, corner)}
    return {"status": status, "wall": wall, "cpu": cpu, "rows": parse_rows(log), "samples": samples,
            "nominal": nominal}


# ----------------------------------------------------------------------------
# Limits and aims
# ----------------------------------------------------------------------------
def load_entries(path, key):
    return tomllib.loads(Path(path).read_text())[key]


def bound_text(entry):
    parts = []
    if "min" in entry:
        parts.append(f">= {entry['min']:g}")
    if "max" in entry:
        parts.append(f"<= {entry['max']:g}")
    text = " and ".join(parts) or "quoted"
    return text + " (stretch)" if entry.get("stretch") else text


def outside(entry, values):
    return any(not math.isfinite(value)
               or ("min" in entry and value < entry["min"])
               or ("max" in entry and value > entry["max"]) for value in values)


def value_text(values):
    if not all(map(math.isfinite, values)):
        return " ".join(dict.fromkeys(f"{value:.4g}" for value in values))
    low, high = f"{min(values):.4g}", f"{max(values):.4g}"
    return low if low == high else f"{low}..{high}"


def worst(entry, values):
    """Index of the worst value: largest against a max, smallest against a min."""
    for index, value in enumerate(values):
        if not math.isfinite(value):
            return index
    if "max" in entry:
        return max(range(len(values)), key=lambda index: values[index])
    if "min" in entry:
        return min(range(len(values)), key=lambda index: values[index])
    return max(range(len(values)), key=lambda index: abs(values[index]))


def split_figure(figure):
    bench, _, name = figure.partition(".")
    return bench, name


def bullet_list(problems):
    return "\n".join(f"- {problem}" for problem in problems) if problems else "None."


# ----------------------------------------------------------------------------
# Crossing tables
# ----------------------------------------------------------------------------
def crossing_report(results, corners, benches, rows, aims):
    """Markdown tables of every figure, and the list of what failed or missed."""
    problems = []
    for bench in benches:
        for corner in corners:
            if results[bench, corner]["failure"]:
                problems.append(f"FAILED run: {bench} at {corner} ({results[bench, corner]['failure']})")

    expected = {}
    for bench in benches:
        names = {split_figure(row["figure"])[1] for row in rows if split_figure(row["figure"])[0] == bench}
        for corner in corners:
            names |= set(results[bench, corner]["figures"])
        expected[bench] = sorted(names)
        for corner in corners:
            run = results[bench, corner]
            problems += [f"MISSING figure: {bench}.{name} at {corner}" for name in expected[bench]
                         if not run["failure"] and name not in run["figures"]]

    def cell(bench, corner, name):
        run = results[bench, corner]
        if run["failure"]:
            return "FAILED"
        if name not in run["figures"]:
            return "MISSING"
        return value_text(run["figures"][name])

    header = " | ".join(corners) + " |"
    ruler = "|---" * len(corners) + "|"

    row_lines = ["| row | figure | limit | unit | " + header, "|---|---|---|---" + ruler]
    for row in rows:
        bench, name = split_figure(row["figure"])
        if bench not in benches or row.get("samples"):
            continue
        cells = []
        for corner in corners:
            run = results[bench, corner]
            text = cell(bench, corner, name)
            verdict = run["rows"].get(row["name"])
            judged = not run["failure"] and name in run["figures"] and corner in row.get("corners", [corner])
            if judged and verdict is None:
                problems.append(f"NO VERDICT: row {row['name']} at {corner}")
                text += " (no verdict)"
            elif judged and verdict != "met":
                text = f"**{text} {verdict}**"
                kind = "stretch row" if row.get("stretch") else "row"
                problems.append(f"{verdict.upper()} {kind}: {row['name']} at {corner}, {row['figure']} = "
                                f"{value_text(run['figures'][name])} {row.get('unit', '')} ({bound_text(row)})")
            cells.append(text)
        limit = bound_text(row) + (f" at {', '.join(row['corners'])}" if "corners" in row else "")
        row_lines.append(f"| {row['name']} | {row['figure']} | {limit} | {row.get('unit', '')} | "
                         + " | ".join(cells) + " |")

    aim_lines = ["| figure | aim | unit | " + header, "|---|---|---" + ruler]
    for aim in aims:
        bench, name = split_figure(aim["figure"])
        if bench not in benches:
            continue
        cells = []
        for corner in corners:
            text = cell(bench, corner, name)
            values = results[bench, corner]["figures"].get(name)
            if values and outside(aim, values):
                text = f"**{text} outside**"
                problems.append(f"OUTSIDE aim: {aim['figure']} at {corner} = {value_text(values)} "
                                f"{aim.get('unit', '')} ({bound_text(aim)})")
            cells.append(text)
        aim_lines.append(f"| {aim['figure']} | {bound_text(aim)} | {aim.get('unit', '')} | "
                         + " | ".join(cells) + " |")

    figure_lines = ["| bench | figure | " + header, "|---|---" + ruler]
    for bench in benches:
        for name in expected[bench]:
            figure_lines.append(f"| {bench} | {name} | "
                                + " | ".join(cell(bench, corner, name) for corner in corners) + " |")

    return {"rows": "\n".join(row_lines), "aims": "\n".join(aim_lines),
            "figures": "\n".join(figure_lines), "problems": problems}


def closing_sections(number, report, command, config, place, runs, cpu, wall):
    """The failures, every figure and the run, numbered from `number`."""
    return f"""## {number} Failures and misses

The run ended with the following failures, missing figures and misses.

{bullet_list(report['problems'])}

## {number + 1} Every figure

Every figure that a bench printed is given below. A figure printed several
times with different values is shown as its range.

{report['figures']}

## {number + 2} Run

The tables were made by `{command}`, which runs
`signoff sim {config} BENCH --corner CORNER --samples 0 -j 1`
once for each bench and {place}, several at a time (the make variable
PARALLEL), and collects the figures with `scripts/collect_figures.py`. The
{runs} runs took {cpu / 60:.1f} CPU minutes and {wall / 60:.1f} minutes of
wall time.
"""


def crossing_document(report, corner_table, command, runs, cpu, wall):
    return f"""# Bobrec at the crossings of the ranges

The crossing run simulates each block's shortest bench once at every crossing
of the specification's ranges of process, supply, temperature and passives.
It is a record outside CI. The locked rows are still judged at the four
corners of the sign-off configuration. Where a bench holds `ota_core`, it is
the drawn cell extracted (capacitance only); every other block is its
schematic with estimated wire loads. Devices are nominal.

## 1 Corners

The crossings are the corners below.

{corner_table}

## 2 Rows of the specification

Each row of the specification whose bench ran is given below at every
crossing, with signoff's verdict. A row that is not met is marked in bold. A
missed stretch row gates nothing, and a row that the specification sets at the
typical corner alone is printed without a verdict. The rows with mismatch
samples are left out, because the mismatch runs record them.

{report['rows']}

## 3 Design aims

The design benches have no row in the specification. Their figures are held
to the aims below, and a figure outside its aim is marked in bold.

{report['aims']}

{closing_sections(4, report, command, "crossings/bobrec.toml", "crossing", runs, cpu, wall)}"""


def records_document(report, corner_table, command, config, runs, cpu, wall):
    return f"""# Bobrec benches recorded outside CI

These benches run the whole circuit on cases that the rows of the
specification do not hold: a sample after other samples, a clock that stands
still, a supply step within a phase, a calibration at the edge of the
DAC's span and the range of the input correction. Each runs once at each
corner of the sign-off configuration.
Where a bench holds `ota_core`, it is the drawn cell extracted (capacitance
only); every other block is its schematic with estimated wire loads. Devices
are nominal.

## 1 Corners

The corners are the locked ones below.

{corner_table}

## 2 Budgets

Each figure is held to its budget from the architecture, and a figure
outside it is marked in bold.

{report['aims']}

{closing_sections(3, report, command, config, "corner", runs, cpu, wall)}"""


# ----------------------------------------------------------------------------
# Mismatch tables
# ----------------------------------------------------------------------------
def mismatch_report(run, rows, bench, corner):
    problems = []
    if run["status"] and all(verdict in ("met", "measured") for verdict in run["rows"].values()):
        problems.append(f"FAILED run: exit status {run['status']} with every row met")
    samples = run["samples"]
    for index, sample in samples.items():
        if sample["failure"]:
            problems.append(f"FAILED sample {index}: {sample['failure']}")
    names = sorted(set().union(*(sample["figures"] for sample in samples.values())))
    for index, sample in samples.items():
        if not sample["failure"]:
            problems += [f"MISSING figure: {bench}.{name} in sample {index}"
                         for name in names if name not in sample["figures"]]

    limits = {}
    for row in rows:
        row_bench, name = split_figure(row["figure"])
        if row_bench == bench and corner in row.get("corners", [corner]):
            limits.setdefault(name, []).append(row)
    for row in rows:
        verdict = run["rows"].get(row["name"])
        if (row.get("samples") and split_figure(row["figure"])[0] == bench
                and verdict not in (None, "met", "measured")):
            kind = "stretch row" if row.get("stretch") else "row"
            problems.append(f"{verdict.upper()} {kind}: {row['name']} over the samples ({bound_text(row)})")

    indices = list(samples)
    nominal = run.get("nominal", {"figures": {}, "failure": "not run"})
    sample_lines = ["| figure | nominal | " + " | ".join(str(index) for index in indices) + " |",
                    "|---|---" + "|---" * len(indices) + "|"]
    worst_lines = ["| figure | limit | worst | sample | least | greatest |",
                   "|---|---|---|---|---|---|"]
    for name in names:
        cells = []
        present = []
        for index in indices:
            sample = samples[index]
            if sample["failure"]:
                cells.append("FAILED")
            elif name not in sample["figures"]:
                cells.append("MISSING")
            else:
                cells.append(value_text(sample["figures"][name]))
                present.append((index, sample["figures"][name][-1]))
        if nominal["failure"]:
            reference = "FAILED"
        else:
            reference = value_text(nominal["figures"][name]) if name in nominal["figures"] else "-"
        sample_lines.append(f"| {name} | {reference} | " + " | ".join(cells) + " |")
        if not present:
            continue
        values = [value for _, value in present]
        entries = limits.get(name, [])
        binding = [entry for entry in entries if not entry.get("stretch")]
        chosen = worst((binding or entries or [{}])[0], values)
        text = f"{values[chosen]:.4g}"
        for entry in binding:
            if outside(entry, values):
                text = f"**{text} outside**"
                problems.append(f"OUTSIDE limit: {entry['name']} at {corner}, {bench}.{name} = "
                                f"{values[chosen]:.4g} in sample {present[chosen][0]} ({bound_text(entry)})")
                break
        limit = " and ".join(dict.fromkeys(bound_text(entry) for entry in entries)) or "-"
        worst_lines.append(f"| {name} | {limit} | {text} | {present[chosen][0]} | "
                           f"{min(values):.4g} | {max(values):.4g} |")
    return {"samples": "\n".join(sample_lines), "worst": "\n".join(worst_lines), "problems": problems}


def mismatch_document(sections, bench, count, command, run_commands, cpu, wall, left_out):
    skipped = ""
    if left_out:
        names = " and ".join(left_out)
        skipped = (f"\nThe corner {names} was left out of this record to keep its wall time near half an hour,\n"
                   f"and `make mismatch` with no setting runs it as well.\n")
    parts = [f"""# Bobrec mismatch runs at the corners

The whole circuit runs the `{bench}` bench with {count} fixed-seed mismatch
samples at each corner below. The locked rows with samples are judged at the
typical corner, so these runs are a record outside CI. The circuit holds the
drawn `ota_core` extracted (capacitance only) and the other blocks as
schematics with estimated wire loads.
{skipped}"""]
    for number, (corner, report) in enumerate(sections, 1):
        parts.append(f"""## {number} Corner {corner}

The worst sample of each figure is given below. Against a maximum the worst is
the largest value, against a minimum the smallest, and with no limit the
largest magnitude. A worst value outside a limit of the specification is
marked in bold.

{report['worst']}

Each sample printed the figures below. The nominal column is the run with
nominal devices that the same command makes, and it takes no part in the worst
case.

{report['samples']}

The run ended with the following failures and misses.

{bullet_list(report['problems'])}
""")
    listed = "\n".join(f"- `{line}`" for line in run_commands)
    parts.append(f"""## {len(sections) + 1} Run

The tables were made by `{command}`, which runs the commands
below one after the other and collects the figures with
`scripts/collect_figures.py`.

{listed}

The runs took {cpu / 60:.1f} CPU minutes and {wall / 60:.1f} minutes of wall time.
""")
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Corners and times
# ----------------------------------------------------------------------------
def config_corners(path):
    """Corners of a configuration and of every file it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    if "include" in data:
        includes = data["include"] if isinstance(data["include"], list) else [data["include"]]
        for include in includes:
            corners.update(config_corners(include))
    return corners


def corner_table(config, corners, why, source=TABLE):
    found = config_corners(config)
    lines = ["| corner | devices | supply (V) | temperature (C) | rppd | MIM | hbt | chosen as |",
             "|---|---|---|---|---|---|---|---|"]
    for name in corners:
        if name not in found:
            raise CollectError(f"{config}: corner {name} is not defined")
        if name not in why:
            raise CollectError(f"{source}: corner {name} has no reason")
        corner = found[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | "
                     f"{corner['res']} | {corner['cap']} | {corner['hbt']} | {why[name]} |")
    return "\n".join(lines)


def wall_time(folder):
    started = folder / "started"
    if not started.is_file():
        raise CollectError(f"{started}: file missing")
    ends = [path.stat().st_mtime for path in folder.rglob("*.status")]
    if not ends:
        raise CollectError(f"{folder}: no run has ended")
    return max(ends) - started.stat().st_mtime


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def crossings(arguments):
    results = {(bench, corner): read_run(arguments.runs / corner / bench, bench, corner)
               for bench in arguments.benches for corner in arguments.corners}
    report = crossing_report(results, arguments.corners, arguments.benches,
                             load_entries(LIMITS, "spec"), load_entries(TABLE, "aim"))
    cpu = sum(run["cpu"] for run in results.values())
    why = tomllib.loads(TABLE.read_text()).get("why", {})
    text = crossing_document(report, corner_table(arguments.config, arguments.corners, why), arguments.command,
                             len(results), cpu, wall_time(arguments.runs))
    return text, report["problems"]


def records(arguments):
    results = {(bench, corner): read_run(arguments.runs / corner / bench, bench, corner)
               for bench in arguments.benches for corner in arguments.corners}
    budgets = tomllib.loads(arguments.budgets.read_text())
    report = crossing_report(results, arguments.corners, arguments.benches, [], budgets["aim"])
    cpu = sum(run["cpu"] for run in results.values())
    table = corner_table(arguments.config, arguments.corners, budgets.get("why", {}), arguments.budgets)
    text = records_document(report, table, arguments.command, arguments.config, len(results), cpu,
                            wall_time(arguments.runs))
    return text, report["problems"]


def mismatch(arguments):
    rows = load_entries(LIMITS, "spec")
    sections = []
    problems = []
    cpu = 0.0
    for corner in arguments.corners:
        run = read_samples(arguments.runs / corner / arguments.bench, arguments.bench, corner,
                           arguments.samples)
        report = mismatch_report(run, rows, arguments.bench, corner)
        sections.append((corner, report))
        problems += [f"{corner}: {problem}" for problem in report["problems"]]
        cpu += run["cpu"]
    text = mismatch_document(sections, arguments.bench, arguments.samples, arguments.command,
                             arguments.run_command, cpu, wall_time(arguments.runs), arguments.left_out)
    return text, problems


def main():
    parser = argparse.ArgumentParser()
    tables = parser.add_subparsers(dest="table", required=True)
    crossing = tables.add_parser("crossings")
    crossing.add_argument("--config", required=True)
    crossing.add_argument("--benches", nargs="+", required=True)
    recorded = tables.add_parser("records")
    recorded.add_argument("--config", required=True)
    recorded.add_argument("--benches", nargs="+", required=True)
    recorded.add_argument("--budgets", type=Path, required=True)
    mismatches = tables.add_parser("mismatch")
    mismatches.add_argument("--bench", required=True)
    mismatches.add_argument("--samples", type=int, required=True)
    mismatches.add_argument("--run-command", action="append", default=[])
    mismatches.add_argument("--left-out", nargs="*", default=[])
    for sub in (crossing, recorded, mismatches):
        sub.add_argument("--runs", type=Path, required=True)
        sub.add_argument("--corners", nargs="+", required=True)
        sub.add_argument("--command", required=True)
        sub.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()

    try:
        table = {"crossings": crossings, "records": records, "mismatch": mismatch}[arguments.table]
        text, problems = table(arguments)
    except (CollectError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    arguments.output.write_text(text)
    print(f"{arguments.output} written")
    for problem in problems:
        print(problem)
    gating = [problem for problem in problems if "stretch row" not in problem]
    if gating:
        print(f"{len(gating)} failures or misses, listed in {arguments.output}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
