#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# demo_report.py  Whole-circuit run at typical against its rows
# ------------------------------------------------------------------------------

import re
import sys
import tomllib

LIMITS = "signoff/luzem.limits.toml"
CONFIG = "signoff/luzem.toml"
BENCH = "top"
CORNER = "typical"


def rows(paths):
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bench, _, figure = spec["figure"].partition(".")
                corners = spec.get("corners")
                if bench == BENCH and (corners is None or CORNER in corners):
                    found.append(spec)
    return found


def main(log_path):
    text = open(log_path).read()
    conversions = [line for line in text.splitlines() if re.match(r"conversion \d+: stop", line)]
    if not conversions:
        print(f"demo: no conversions in {log_path}", file=sys.stderr)
        return 1
    for line in conversions:
        print(line)
    figures = dict(re.findall(r"\b(\w+)=(-?[0-9.eE+-]+)", text))
    missing = False
    print()
    for spec in rows([LIMITS, CONFIG]):
        name = spec["figure"].partition(".")[2]
        if name not in figures:
            print(f"{spec['name']}: no figure {name}")
            missing = True
            continue
        value = float(figures[name])
        low, high = spec.get("min"), spec.get("max")
        met = (low is None or value >= low) and (high is None or value <= high)
        bound = f"at most {high}" if high is not None else f"at least {low}"
        unit = spec.get("unit", "")
        print(f"{spec['name']}: {value:g} {unit} against {bound} {unit}: {'met' if met else 'missed'}"
              .replace("  ", " "))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
