#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings_table.py : corner crossing runs to doc/crossings.rst
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import datetime
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossings.toml"
RUNS = ROOT / "build" / "crossings"
OUT = ROOT / "doc" / "crossings.rst"

# Figures printed without a row of their own that are worth seeing at a crossing
CONTEXT = {
    "osc":     ("swing_v", "kvco_min_mhz_v", "kvco_max_mhz_v", "drift_mhz"),
    "divider": ("f_fastest_ghz", "power_mw"),
    "pfdcp":   ("spe_int_ps", "spe_frac_ps", "icp_up_ua", "icp_dn_ua", "r_kohm", "reset_ps", "band"),
    "model":   ("cold_lock_cold_us", "cold_lock_hot_us", "pm_int_deg", "pm_frac_deg", "pm_band", "pm_temp_c"),
    "cycles":  ("lock_error_ps", "lead_charge_mv", "lag_charge_mv", "band"),
    "startup": ("clk_out_p_v", "ck_div_v", "branch_ua", "unsettled_pct"),
    "wake":    ("droop_mv",),
}

VERDICT = re.compile(r"^row (?P<row>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
                     r"(?: on the schematic)?: (?P<rest>.*)$")
WORST = re.compile(r"^(?P<value>\S+)(?: [^(]*)? \([^)]*\) at (?P<where>[^;]+)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=")


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass
class Entry:
    bench: str
    figure: str
    value: str
    limit: str
    result: str


@dataclasses.dataclass
class BenchRun:
    entries: list
    cpu_s: float
    faults: list
    earlier: list = dataclasses.field(default_factory=list)


# ================================================================ configuration
def load_config(path):
    """Crossing corners, bench names and the rows that those benches answer."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} does not exist")
    config = tomllib.loads(path.read_text())
    rows = list(config.get("spec", []))
    if "include" in config:
        included = ROOT / config["include"]
        if not included.is_file():
            raise CrossingError(f"{path} includes {included}, which does not exist")
        rows += tomllib.loads(included.read_text()).get("spec", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    corners = config.get("corner", [])
    if not benches or not corners:
        raise CrossingError(f"{path} lists no bench or no corner of its own")
    rows = [row for row in rows
            if row["figure"].partition(".")[0] in benches and not row.get("samples")]
    return corners, benches, rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"{word} {row[key]:g}{unit}" for word, key in (("at least", "min"), ("at most", "max")) if key in row]
    if row.get("stretch"):
        return (", ".join(words) or "none") + " (stretch)"
    return ", ".join(words)


# ================================================================ run folders
def read_figures(path):
    """The 'name = number' lines of a bench's command.log."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} does not exist")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise CrossingError(f"{path}:{number}: {found.group(1)} is not a number: {found.group(2)!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: {found.group(1)} is {found.group(2)}")
        figures[found.group(1)] = value
    return figures


def run_folder(where):
    """signoff's 'ss_cold temp=-40' is the run folder ss_cold_temp_-40."""
    return where.strip().replace(" ", "_").replace("=", "_")


def label(where, crossing):
    rest = where.strip()[len(crossing):].strip()
    found = re.fullmatch(r"temp=(-?[\d.]+)", rest)
    if found:
        return f"{found.group(1)} C"
    return rest


def read_summaries(text, bench, crossing):
    """Each run's summary line: its figures, or the fault signoff gives."""
    runs = {}
    for line in text.splitlines():
        found = re.match(rf"^{re.escape(bench)} ({re.escape(crossing)}(?: temp=-?[\d.]+)?): (.*)$", line)
        if found:
            runs[found.group(1)] = None if FIGURE_LIST.match(found.group(2)) else found.group(2)
    return runs


def read_bench(folder, crossing, bench, rows):
    """Table entries of one bench at one crossing, from its signoff log and run folders."""
    folder = Path(folder)
    log, status = folder / f"{bench}.log", folder / f"{bench}.status"
    for path in (log, status):
        if not path.is_file():
            raise CrossingError(f"{path} does not exist: {bench} was not run at {crossing}")
    try:
        code = int(status.read_text().strip())
    except ValueError:
        raise CrossingError(f"{status} does not hold an exit code") from None
    text = log.read_text(errors="replace")
    summaries = read_summaries(text, bench, crossing)
    earlier = earlier_attempts(folder, crossing, bench)
    verdicts = {found.group("row"): found for found in map(VERDICT.match, text.splitlines()) if found}
    faults = [f"{where}: {fault}" for where, fault in summaries.items() if fault]

    # signoff itself stopped: nothing ran
    if not summaries:
        if code == 0:
            raise CrossingError(f"{log} holds no run of {bench} at {crossing}")
        last = [line for line in text.splitlines() if line.strip()]
        reason = last[-1] if last else f"signoff sim exited {code} with no output"
        entries = [Entry(bench, row["figure"].partition(".")[2], "", limit_text(row), "failed to run")
                   for row in rows]
        return BenchRun(entries, 0.0, [reason], earlier)

    runs = {}
    for where, fault in summaries.items():
        if fault is None:
            runs[where] = read_figures(folder / bench / "spec" / bench / run_folder(where) / "command.log")

    entries = []
    for row in rows:
        figure = row["figure"].partition(".")[2]
        if row["name"] not in verdicts:
            raise CrossingError(f"{log} gives no verdict for row {row['name']}")
        verdict = verdicts[row["name"]]
        if verdict.group("status") == "not measured":
            entries.append(Entry(bench, figure, "", limit_text(row), "failed to run"))
            continue
        worst = WORST.match(verdict.group("rest"))
        if not worst:
            raise CrossingError(f"{log}: verdict of {row['name']} is not read: {verdict.group('rest')!r}")
        try:
            value = float(worst.group("value"))
        except ValueError:
            raise CrossingError(f"{log}: {row['name']} is not a number: {worst.group('value')!r}") from None
        where = worst.group("where").strip()
        if where not in runs:
            raise CrossingError(f"{log}: {row['name']} comes from {where!r}, which has no run folder")
        if figure not in runs[where]:
            raise CrossingError(f"{bench} at {where} printed no {figure}")
        printed = runs[where][figure]
        if not math.isclose(value, printed, rel_tol=1e-4, abs_tol=1e-9):
            raise CrossingError(f"{row['name']}: signoff gives {value:g}, the bench printed {printed:g} at {where}")
        shown = f"{value:.5g}" + (f" at {label(where, crossing)}" if len(summaries) > 1 else "")
        entries.append(Entry(bench, figure, shown, limit_text(row), verdict.group("status")))

    # figures with no row, and CPU time, run by run
    cpu = 0.0
    for name in (*CONTEXT.get(bench, ()), "cpu_s"):
        for where in summaries:
            suffix = f" ({label(where, crossing)})" if len(summaries) > 1 else ""
            if where not in runs:
                entries.append(Entry(bench, name + suffix, "", "none", "failed to run"))
                continue
            if name not in runs[where]:
                raise CrossingError(f"{bench} at {where} printed no {name}")
            entries.append(Entry(bench, name + suffix, f"{runs[where][name]:.5g}", "none", "recorded"))
            if name == "cpu_s":
                cpu += runs[where][name]
    return BenchRun(entries, cpu, faults, earlier)


def earlier_attempts(folder, crossing, bench):
    """Faults of attempts kept beside the run as BENCH_attemptN.log."""
    faults = []
    for log in sorted(Path(folder).glob(f"{bench}_attempt*.log")):
        summaries = read_summaries(log.read_text(errors="replace"), bench, crossing)
        if not summaries:
            raise CrossingError(f"{log} holds no run of {bench} at {crossing}")
        faults += [f"{log.stem}, {where}: {fault}" for where, fault in summaries.items() if fault]
    return faults


def read_crossings(config, runs):
    """Every bench at every crossing; a crossing with no folder fails."""
    corners, benches, rows = load_config(config)
    results = {}
    for corner in corners:
        folder = Path(runs) / corner["name"]
        if not folder.is_dir():
            raise CrossingError(f"{folder} does not exist: no run at {corner['name']}")
        results[corner["name"]] = {
            bench: read_bench(folder, corner["name"], bench,
                              [row for row in rows if row["figure"].startswith(bench + ".")])
            for bench in benches}
    return corners, results


def run_date(runs):
    logs = sorted(Path(runs).glob("*/*.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        raise CrossingError(f"no run log under {runs}")
    return datetime.date.fromtimestamp(logs[-1].stat().st_mtime).isoformat()


# ================================================================ document
def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def text(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, text(header), rule, *map(text, lines), rule])


def heading(title, mark):
    return f"{title}\n{mark * len(title)}"


def paragraph(text):
    return textwrap.fill(text, width=76, break_long_words=False, break_on_hyphens=False)


def render(corners, results, date):
    total = sum(run.cpu_s for benches in results.values() for run in benches.values())
    parts = [
        f".. {'-' * 75}\n.. crossings.rst : generated by scripts/crossings_table.py from the "
        f"{date} crossing runs\n.. {'-' * 75}",
        "=" * 33 + "\nINTACT corner crossings\n" + "=" * 33,
        heading("1. Corners", "="),
        paragraph("The sign-off corners hold supply, temperature and passives at their joint "
                  "extremes. Each block's shortest bench was also run once at the crossings "
                  "that the specification's ranges allow, outside CI, with ``make crossings``. "
                  "The oscillator and divider benches run at -40 C and 125 C at every corner, "
                  "so their temperature is that of the row and not the corner's own. The "
                  "crossing corners are listed in the following table."),
        table(("Corner", "Process", "vdd (V)", "temp (C)", "Resistors", "Capacitors"),
              [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                corner.get("res", "typical"), corner.get("cap", "typical")) for corner in corners]),
    ]
    for index, corner in enumerate(corners, 2):
        name = corner["name"]
        lines = [(entry.bench, entry.figure, entry.value, entry.limit, entry.result)
                 for run in results[name].values() for entry in run.entries]
        parts += [heading(f"{index}. {name}", "="),
                  paragraph(f"The following table gives the figures at {name}, with the "
                            "specification's limit where a row judges one. A value with a "
                            "temperature is the worst of the row's runs."),
                  table(("Bench", "Figure", "Value", "Limit", "Result"), lines)]
        faults = [f"- {bench}: {fault}" for bench, run in results[name].items() for fault in run.faults]
        if faults:
            parts += ["The runs that failed gave these reasons:", "\n".join(faults)]
        earlier = [f"- {bench}: {fault}" for bench, run in results[name].items() for fault in run.earlier]
        if earlier:
            parts += ["Earlier attempts that the table replaces failed as follows:", "\n".join(earlier)]
    index = len(corners) + 2
    parts += [heading(f"{index}. CPU time", "="),
              paragraph("The following table gives the CPU time that the benches printed at each "
                        "crossing. Runs that failed print none and are not counted."),
              table(("Corner", "CPU (s)"), [(name, f"{sum(run.cpu_s for run in benches.values()):.1f}")
                                            for name, benches in results.items()]
                    + [("all", f"{total:.1f}")])]
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        corners, results = read_crossings(args.config, args.runs)
        text = render(corners, results, run_date(args.runs))
    except CrossingError as error:
        sys.exit(f"crossings_table.py: {error}")
    Path(args.out).write_text(text)
    total = sum(run.cpu_s for benches in results.values() for run in benches.values())
    print(f"crossings_table.py: {args.out}, {total:.1f} CPU-s in all")


if __name__ == "__main__":
    main()
