#!/usr/bin/env python3
# ============================================================================
# cpu_table.py  CPU time of every sign-off simulation
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("primitives", "pump", "demod")
FIGURE = re.compile(r"^cpu_s\s*=\s*(.*)$")
NUMBER = re.compile(r"^[0-9]+(\.[0-9]*)?$")


class TableError(Exception):
    pass


def cpu_seconds(log):
    """The one cpu_s figure that a run's log holds."""
    if not log.is_file():
        raise TableError(f"{log}: no run log")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if not NUMBER.match(match.group(1).strip()):
                raise TableError(f"{log}: cpu_s is not a number: {match.group(1)!r}")
            values.append(float(match.group(1)))
    if len(values) != 1:
        raise TableError(f"{log}: {len(values)} cpu_s lines, one expected")
    return values[0]


def benches(source):
    """The benches that a configuration names."""
    if not source.is_file():
        raise TableError(f"{source}: no such configuration")
    return [(bench["name"], "command" in bench) for bench in tomllib.loads(source.read_text()).get("bench", [])]


def collect(build, configs, sources=ROOT / "signoff"):
    """CPU seconds and run count for each configuration and bench."""
    table = {}
    for config in configs:
        folder = build / config
        if not (folder / "report.json").is_file():
            raise TableError(f"{folder}: no sign-off report; run signoff run signoff/{config}.toml first")

        # A bench of the configuration that left no run was never simulated
        # A command bench runs no ngspice deck, only its command
        for name, command in benches(sources / f"{config}.toml"):
            left = "*/command.log" if command else "*/run.sp"
            if not any((folder / "spec" / name).glob(left)):
                raise TableError(f"{folder}: bench {name} left no run")

        # Every ngspice deck that signoff wrote, faults' copies included
        decks = sorted(folder.rglob("run.sp"))
        for deck in decks:
            bench = str(deck.parent.parent.relative_to(folder))
            seconds, runs = table.get((config, bench), (0.0, 0))
            table[(config, bench)] = (seconds + cpu_seconds(deck.parent / "run.log"), runs + 1)
        if not decks:
            table[(config, "no simulation")] = (0.0, 0)
    return table


def render(table):
    """The table as reStructuredText, with a total for each configuration."""
    rows = [("configuration", "bench", "runs", "CPU min")]
    totals = {}
    for (config, bench), (seconds, runs) in sorted(table.items()):
        rows.append((config, bench, str(runs), f"{seconds / 60:.2f}"))
        total_seconds, total_runs = totals.get(config, (0.0, 0))
        totals[config] = (total_seconds + seconds, total_runs + runs)
    for config, (seconds, runs) in sorted(totals.items()):
        rows.append((config, "total", str(runs), f"{seconds / 60:.2f}"))
    grand = sum(seconds for seconds, _ in totals.values())
    rows.append(("all", "total", str(sum(runs for _, runs in totals.values())), f"{grand / 60:.2f}"))

    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of each sign-off bench")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--sources", type=Path, default=ROOT / "signoff")
    parser.add_argument("configs", nargs="*", default=list(CONFIGS))
    args = parser.parse_args(argv)
    try:
        print(render(collect(args.build, args.configs, args.sources)))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
