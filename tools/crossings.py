#!/usr/bin/env python3
"""Run the shortest bench of each block at the corner crossings and tabulate the results.

usage: tools/crossings.py OUTPUT.rst
"""
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings.toml"
LIMITS = ROOT / "signoff" / "readout_cell.limits.toml"
BENCHES = ("stability", "settle", "span", "headroom", "frame", "tgate_ron")

# device probes need the schematic's device names
SCHEMATIC_ONLY = ("headroom",)

# design aims beside the locked rows
EXTRA = {"headroom.margin_min_mv": (50, None, "headroom aim"), "stability.t_decade_min_db": (15, None, "loop gain aim")}

FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: ([^:]*))?: (.*)$")


def limits():
    """Limits of the locked rows, by bench.figure, without stretch rows or rows of named corners."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    table = {}
    for row in rows:
        if row.get("stretch") or "corners" in row:
            continue
        table.setdefault(row["figure"], []).append((row.get("min"), row.get("max"), row["name"]))
    for figure, bound in EXTRA.items():
        table.setdefault(figure, []).append(bound)
    return table


def corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]


def parse(bench, text):
    """Figures per condition from the lines that signoff sim prints for one bench."""
    results = {}
    errors = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        condition = match.group(3) or ""
        body = match.group(4)
        pairs = re.findall(r"(\w+)=([-+0-9.eE]+)(?:,|$)", body)
        if not pairs:
            errors.append(f"{condition or 'run'}: {body[:160]}")
            continue
        results[condition] = {name: float(value) for name, value in pairs}
    return results, errors


def logged_figures(folder, bench, corner):
    """Every figure that each run's post script printed, by condition.

    signoff sim shortens long lines, so the post logs are read where a bench has them.
    """
    results = {}
    for run in sorted((Path(folder) / "spec" / bench).glob(f"{corner}*")):
        log = run / "post.log"
        if not log.is_file():
            continue
        condition = run.name[len(corner):].lstrip("_").replace("temp_", "temp=")
        pairs = re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE)
        try:
            results[condition] = {name: float(value) for name, value in pairs}
        except ValueError as error:
            raise SystemExit(f"{log}: {error}") from None
    return results


def verdict(value, low, high):
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "met"


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    output = Path(argv[1])
    table = limits()
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    rows = []
    misses = 0
    for corner in corners():
        for bench in BENCHES:
            folder = ROOT / "build" / "crossings" / f"{bench}_{corner}"
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
            if bench in SCHEMATIC_ONLY:
                command.append("--schematic")
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
            results, errors = parse(bench, run.stdout + run.stderr)
            for condition, figures in logged_figures(folder, bench, corner).items():
                results.setdefault(condition, {}).update(figures)
            if run.returncode != 0 or errors or not results:
                reason = "; ".join(errors) or f"signoff sim exited {run.returncode} with no figures"
                rows.append((corner, bench, "run", "failed", "", reason))
                misses += 1
                continue
            for condition, figures in results.items():
                where = f"{corner} {condition}".strip()
                for name, value in figures.items():
                    for low, high, label in table.get(f"{bench}.{name}", []):
                        state = verdict(value, low, high)
                        misses += state == "miss"
                        rows.append((where, bench, name, f"{value:.4g}", bound_text(low, high), f"{state} ({label})"))

    lines = [
        "Corner crossings",
        "================",
        "",
        f"Generated by tools/crossings.py (make crossings) on {started} at commit {commit},",
        "on the extracted cell, and the headroom bench on the schematic. Each block's shortest",
        "bench ran once at every corner of signoff/crossings.toml (the crossings, and ss_cold",
        "and ff_cap_high for the headroom margins), and every figure that a locked row or a",
        "design aim bounds is listed.",
        f"{misses} entries miss their bound or failed to run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Bench",
        "     - Figure",
        "     - Value",
        "     - Bound",
        "     - Result",
    ]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    output.write_text("\n".join(lines) + "\n")
    print(f"{len(rows)} entries, {misses} missed or failed, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
