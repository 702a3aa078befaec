#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corners_table.py : tables of doc/corners.rst from make corners
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = ("div23", "divider_step", "divider_release", "vco_quick", "loopfilter", "pump_pulse",
           "pump_enable", "pump", "cal", "cal_comparator", "cal_filter", "bias", "bias_noise", "pfd",
           "preset_switch", "outbuf")

# log of make corners, label printed by signoff, column heading
CROSSINGS = (
    ("slow_cold", "slow temp=-40",                "ss, 1.71 V, -40 C"),
    ("fast_hot",  "fast temp=125 vdd=1.71",       "ff, 1.71 V, 125 C"),
    ("passives",  "slow_passives_low",            "ss, res and cap low"),
    ("passives",  "fast_passives_high",           "ff, res and cap high"),
)

LINE = re.compile(r"^(\S+) (.+?): (\S+=.*)$")
TIME = re.compile(r"^wall ([\d.]+) s, cpu ([\d.]+) s user ([\d.]+) s system$")


def label(text):
    return re.sub(r"=(-?\d+)\.0\b", r"=\1", text)


def read_log(path, bench):
    figures = {}
    times = None
    if not path.exists():
        return figures, times
    for line in path.read_text().splitlines():
        found = LINE.match(line)
        if found and found.group(1) == bench:
            values = {}
            for item in found.group(3).split(", "):
                name, _, value = item.partition("=")
                values[name] = value
            figures[label(found.group(2))] = values
        found = TIME.match(line)
        if found:
            times = (float(found.group(1)), float(found.group(2)) + float(found.group(3)))
    return figures, times


def rule(widths):
    return "  ".join("=" * width for width in widths)


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [rule(widths), "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(),
             rule(widths)]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule(widths))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "corners"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    missing = 0
    durations = [["Testbench", "ss, -40 C", "ff, 125 C, 1.71 V", "passives, both"]]
    for number, bench in enumerate(BENCHES, 1):
        columns = []
        times = {}
        for log, printed, heading in CROSSINGS:
            figures, elapsed = read_log(folder / bench / f"{log}.log", bench)
            times[log] = elapsed
            values = figures.get(printed)
            if values is None:
                missing += 1
                values = {}
            columns.append(values)

        durations.append([bench] + [f"{times[log][0]:.0f} s ({times[log][1]:.0f} s)" if times[log] else "-"
                                for log in ("slow_cold", "fast_hot", "passives")])

        names = []
        for values in columns:
            names += [name for name in values if name not in names]
        rows = [["Figure"] + [heading for _, _, heading in CROSSINGS]]
        for name in names:
            rows.append([name] + [values.get(name, "-") for values in columns])
        if len(rows) == 1:
            rows.append(["(no figures)"] + ["no result"] * len(CROSSINGS))
        title = f"4.{number} {bench}"
        print(title)
        print("~" * len(title))
        print()
        print(f"The figures of {bench} are listed in the table below.")
        print()
        print(table(rows))
        print()
    print("Run times, wall (CPU)")
    print()
    print(table(durations))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
