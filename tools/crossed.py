import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path.cwd()
OUT = ROOT / "build" / "crossed"

# CROSSINGS
# tt is the same substitution with the typical sections, and its figures must match what
# signoff printed for tt, which shows that the rerun is the bench that signoff runs.
CROSSINGS = {  # MOS, passives and HBT, temperature (C), VCC (V), VDDD (V)
    "tt": ("tt", "typ", 27, 2.5, 1.2),
    "x1": ("ss", "bcs", -20, 2.375, 1.08),
    "x2": ("ff", "bcs", 85, 2.375, 1.08),
    "x3": ("ff", "wcs", 85, 2.625, 1.32),
    "x4": ("ss", "wcs", 85, 2.375, 1.08),
    "x5": ("ff", "bcs", -20, 2.625, 1.32),
    "x6": ("ss", "bcs", 85, 2.625, 1.32),
    "x7": ("ff", "wcs", -20, 2.375, 1.08),
}

# BENCHES
# Each bench is judged by the rows of every configuration listed with it.
BENCHES = [
    {"name": "opcheck", "config": "signoff/picvex.toml", "rows": ["signoff/picvex.toml"],
     "figures": [("dac_node_v", "V"), ("inbuf_sink_drain_v", "V"), ("vga_i_sink_drain_v", "V"),
                 ("vga_q_sink_drain_v", "V"), ("out_sink_drain_v", "V"), ("op_supply_ma", "mA")]},
    {"name": "ppf", "config": "signoff/ppf.toml", "rows": ["signoff/ppf.toml", "signoff/picvex.toml"],
     "figures": [("skew_range_low", "deg"), ("skew_range_high", "deg"), ("skew_reach_deg", "deg"),
                 ("step_ratio", ""), ("ratio_st4", ""), ("ratio_drift_pct", "%"), ("skew_drift_deg", "deg")]},
    {"name": "vga", "config": "signoff/vga.toml", "rows": ["signoff/vga.toml"],
     "figures": [("step_error_deg", "deg"), ("vga_rms_phase_deg", "deg"), ("vga_rms_gain_db", "dB")]},
    {"name": "core", "config": "signoff/core.toml", "rows": ["signoff/core.toml"],
     "figures": [("skew_range_low", "deg"), ("skew_range_high", "deg"), ("skew_reach_deg", "deg"),
                 ("ratio_st4", "")]},
    {"name": "rotate", "config": "signoff/picvex.toml", "rows": ["signoff/picvex.toml"],
     "figures": [("gt_code", ""), ("st_code", ""), ("gt_step_pct", "%"), ("ratio_gt8", ""),
                 ("gt_reach_low_pct", "%"), ("gt_reach_high_pct", "%"), ("gt_i_phase_deg", "deg"),
                 ("ratio_residual_steps", ""), ("rms_phase_deg", "deg"), ("rms_gain_db", "dB"),
                 ("step_error_deg", "deg")]},
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*error|error:|timestep too small|simulation\(s\) aborted|fatal", re.I | re.M)


class RunFailed(Exception):
    pass


def load_config(path):
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include")
    if included:
        with open(ROOT / included, "rb") as handle:
            locked = tomllib.load(handle)
        config["spec"] = locked.get("spec", []) + config.get("spec", [])
    return config


# Rows that hold at every corner, so at the crossings too. Rows kept to tt and stretch
# rows are left out.
def rows_for(bench):
    rows = []
    for path in bench["rows"]:
        for row in load_config(path).get("spec", []):
            if not row["figure"].startswith(bench["name"] + ".") or row.get("stretch"):
                continue
            if "corners" in row and row["corners"] == ["tt"]:
                continue
            rows.append(row)
    return rows


def bench_entry(bench):
    for entry in load_config(bench["config"]).get("bench", []):
        if entry["name"] == bench["name"]:
            return entry
    raise RunFailed(f"{bench['config']} has no bench {bench['name']}")


# CORNER SUBSTITUTION
def cross(text, crossing, title):
    mos, passive, temperature, vdd, vddd = CROSSINGS[crossing]
    sections = [("cornerMOSlv", f"mos_{mos}"), ("cornerMOShv", f"mos_{mos}"),
                ("cornerRES", f"res_{passive}"), ("cornerCAP", f"cap_{passive}"),
                ("cornerHBT", f"hbt_{passive}"), ("cornerDIO", f"dio_{mos}")]
    changes = [(rf"^(\.lib\s+\S+/{library}\.lib)\s+\S+\s*$", rf"\g<1> {section}")
               for library, section in sections]
    changes += [(r"^\.temp\s+\S+\s*$", f".temp {temperature}"),
                (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}"),
                (r"^\.param\s+vddd\s*=\s*\S+\s*$", f".param vddd={vddd}")]
    # The deck written by signoff sets vdd and vddd again after its control section, so every
    # occurrence is replaced.
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.M | re.I)
        if count == 0:
            raise RunFailed(f"no line matches {pattern} in the tt deck")
    lines = text.split("\n")
    if not lines[0].startswith("*"):
        raise RunFailed("the tt deck has no title line")
    lines[0] = f"* {title}"
    return "\n".join(lines)


def title_of(crossing):
    mos, passive, temperature, vdd, vddd = CROSSINGS[crossing]
    return f"{crossing}: MOS {mos}, rsil, cap and HBT {passive}, {temperature} C, {vdd} V, VDDD {vddd} V"


def signoff_env(crossing, folder):
    mos, passive, temperature, vdd, vddd = CROSSINGS[crossing]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": mos,
                        "SIGNOFF_TEMP": str(temperature), "SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDD": str(vddd)})
    return environment


def run_logged(command, cwd, log, environment=None, shell=False):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, shell=shell, executable="/bin/bash" if shell else None)
    return result.returncode


# TT REFERENCE RUN
def run_tt(bench):
    folder = OUT / "tt" / bench["name"]
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = OUT / "tt" / f"{bench['name']}.log"
    status = run_logged(["signoff", "sim", bench["config"], bench["name"], "--corner", "tt",
                         "--samples", "0", "--out", str(folder)], ROOT, log)
    if status != 0:
        raise RunFailed(f"signoff sim {bench['config']} {bench['name']} at tt exited {status} ({log})")
    run_folder = folder / "spec" / bench["name"] / "tt"
    spiceinit = folder / "spice" / ".spiceinit"
    for needed in (run_folder / "cells.spice", spiceinit):
        if not needed.is_file():
            raise RunFailed(f"signoff sim left no {needed}")
    values = {}
    with open(folder / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["where"] == "tt":
                values[row["row"]] = float(row["value"])
    return {"run_folder": run_folder, "spiceinit": spiceinit, "values": values}


# CROSSING RUN
def run_crossing(bench, entry, reference, crossing):
    folder = OUT / bench["name"] / crossing
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(reference["spiceinit"], folder / ".spiceinit")
    cells = reference["run_folder"] / "cells.spice"
    environment = signoff_env(crossing, folder)
    logs = []

    if "deck" in entry:
        deck = (reference["run_folder"] / "run.sp").read_text()
        deck = cross(deck, crossing, title_of(crossing))
        deck, count = re.subn(r"^\.include\s+cells\.spice\s*$", f".include {cells}", deck, flags=re.M | re.I)
        if count != 1:
            raise RunFailed(f"the tt deck of {bench['name']} includes cells.spice {count} times")
        (folder / "run.sp").write_text(deck)
        log = folder / "run.log"
        status = run_logged(["ngspice", "-b", "run.sp"], folder, log)
        text = log.read_text(errors="replace")
        if status != 0 or ERRORS.search(text):
            raise RunFailed(f"ngspice failed on {bench['name']} at {crossing} (exit {status}, {log})")
        logs.append(log)
        if "post" in entry:
            log = folder / "post.log"
            status = run_logged(entry["post"], ROOT, log, environment, shell=True)
            if status != 0:
                raise RunFailed(f"the post script of {bench['name']} failed at {crossing} ({log})")
            logs.append(log)
    else:
        header = (reference["run_folder"] / "header.spice").read_text()
        (folder / "header.spice").write_text(cross(header, crossing, crossing))
        environment.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(cells)})
        log = folder / "command.log"
        status = run_logged(entry["command"], ROOT, log, environment, shell=True)
        if status != 0:
            raise RunFailed(f"{bench['name']} failed at {crossing} (exit {status}, {log})")
        logs.append(log)
    return read_figures(bench, logs, crossing)


# FIGURES
# A figure printed twice must print the same value both times.
def read_figures(bench, logs, crossing):
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    figures = {}
    for name, unit in bench["figures"]:
        if name == "ratio_gt8":
            pattern = rf"^gt_sweep:\s*GT\s+8\s+I/Q\s+({NUMBER})\b"
        else:
            pattern = rf"^\s*{name}\s*=\s*({NUMBER})(?:\s|$)"
        found = {float(value) for value in re.findall(pattern, text, flags=re.M)}
        if len(found) == 1:
            figures[name] = found.pop()
        elif found:
            raise RunFailed(f"{bench['name']} printed {name} with {len(found)} values at {crossing}")
    return figures


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def bar_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts)


def main():
    chosen = sys.argv[1:] or [bench["name"] for bench in BENCHES]
    unknown = set(chosen) - {bench["name"] for bench in BENCHES}
    if unknown:
        names = " ".join(bench["name"] for bench in BENCHES)
        sys.exit(f"usage: crossed.py [{names}]; unknown: {' '.join(sorted(unknown))}")
    benches = [bench for bench in BENCHES if bench["name"] in chosen]
    OUT.mkdir(parents=True, exist_ok=True)
    failures = []
    results = {}
    rows = {}
    for bench in benches:
        name = bench["name"]
        rows[name] = rows_for(bench)
        shown = {figure for figure, unit in bench["figures"]}
        for row in rows[name]:
            if row["figure"].split(".", 1)[1] not in shown:
                failures.append(f"{name}: row {row['name']} judges {row['figure']}, which the table does not read")
        results[name] = {}
        try:
            entry = bench_entry(bench)
            reference = run_tt(bench)
        except RunFailed as problem:
            failures.append(f"{name}: {problem}")
            continue
        for crossing in CROSSINGS:
            print(f"crossed: {name} at {crossing}", flush=True)
            try:
                figures = run_crossing(bench, entry, reference, crossing)
            except RunFailed as problem:
                failures.append(f"{name} at {crossing}: {problem}")
                figures = {}
            for figure, unit in bench["figures"]:
                if figure not in figures:
                    failures.append(f"{name} at {crossing}: no figure {figure}")
            results[name][crossing] = figures

        # The tt rerun must give what signoff printed for tt.
        tt = results[name].get("tt", {})
        compared = [row for row in rows[name] if row["name"] in reference["values"]]
        if not compared:
            failures.append(f"{name}: signoff printed no row at tt to compare the plain rerun with")
        for row in compared:
            figure = row["figure"].split(".", 1)[1]
            if figure in tt:
                expected = reference["values"][row["name"]]
                if abs(tt[figure] - expected) > 1e-3 * abs(expected) + 1e-4:
                    failures.append(f"{name}: the plain tt rerun gives {figure} = {tt[figure]:.6g}, "
                                    f"signoff printed {expected:.6g}")

    write_table(benches, results, rows)
    print((OUT / "table.md").read_text())
    if failures:
        for failure in failures:
            print(f"crossed: FAILED {failure}", file=sys.stderr)
        sys.exit(1)


# TABLE
def write_table(benches, results, rows):
    lines = ["# Crossed corners", "",
             "Written by tools/crossed.py (make crossed). Each figure is from the bench's tt deck or header",
             "as `signoff sim ... --corner tt --samples 0` writes it, rerun by plain ngspice with the",
             "crossing's models, temperature and supplies, nominal die. A bold figure misses its row.", "",
             "| Crossing | MOS | rsil, cap, HBT | Temperature (C) | VCC (V) | VDDD (V) |",
             "|---|---|---|---|---|---|"]
    for crossing, (mos, passive, temperature, vdd, vddd) in CROSSINGS.items():
        lines.append(f"| {crossing} | {mos} | {passive} | {temperature} | {vdd} | {vddd} |")
    for bench in benches:
        name = bench["name"]
        by_figure = {row["figure"].split(".", 1)[1]: row for row in rows[name]}
        lines += ["", f"## {name} ({bench['config']})", ""]
        heads = [f"{figure} ({unit})" if unit else figure for figure, unit in bench["figures"]]
        lines.append("| Crossing | " + " | ".join(heads) + " |")
        lines.append("|---" * (len(heads) + 1) + "|")
        misses = []
        for crossing in CROSSINGS:
            figures = results[name].get(crossing)
            cells = []
            for figure, unit in bench["figures"]:
                if figures is None or figure not in figures:
                    cells.append("no figure")
                    continue
                value = figures[figure]
                text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.6g}"
                row = by_figure.get(figure)
                if row and missed(row, value):
                    text = f"**{text}**"
                    misses.append(f"- {crossing}: {figure} = {value:.4g} {unit}, row {row['name']} "
                                  f"({bar_text(row)})")
                cells.append(text)
            lines.append(f"| {crossing} | " + " | ".join(cells) + " |")
        if misses:
            lines += ["", "Missed rows:", ""] + misses
    (OUT / "table.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
