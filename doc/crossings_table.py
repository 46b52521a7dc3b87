#!/usr/bin/env python3
# =============================================================================
# crossings_table.py   types out the table of doc/crossings.rst
# =============================================================================
"""Read the logs of `make crossings` and print the table of doc/crossings.rst.

    python3 doc/crossings_table.py build/crossings > table.rst

Each log ends with the row lines of `signoff sim` and the exit status of the
run. A log without row lines, or one that is missing, stops the script.
"""

import pathlib
import re
import sys

CROSSINGS = {
    "ff_85c_1v14": "ff devices, 85 C, 1.14 V",
    "ss_85c_1v14": "ss devices, 85 C, 1.14 V",
    "ff_m40c_1v26": "ff devices, -40 C, 1.26 V",
    "ss_bcs": "ss devices, bcs res and cap, -40 C, 1.14 V",
    "ff_wcs": "ff devices, wcs res and cap, 85 C, 1.26 V",
}
BENCHES = ("switch_track", "switch_hold", "cmp_offset", "cmp_offset.seeds", "cmp_clock",
           "cmp_noise", "dac_settle", "core_settle")

ROW = re.compile(r"^row (\S+), (met|missed) on the \S+: (\S+) (\S+) \((at (?:most|least) [^)]*)\) at (.*)$")


def rows_of(path):
    if not path.exists():
        raise SystemExit(f"crossings_table.py: {path} is missing")
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                raise SystemExit(f"crossings_table.py: {path}: unread row line: {line}")
            found.append(match.groups())
    if not found:
        raise SystemExit(f"crossings_table.py: {path} has no row lines")
    return found


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    table = []
    for key, crossing in CROSSINGS.items():
        for bench in BENCHES:
            name_of_log = ("cmp_offset." + key + ".seeds.log" if bench.endswith(".seeds")
                           else f"{bench}.{key}.log")
            for name, status, value, unit, limit, where in rows_of(folder / name_of_log):
                run = bench.replace(".seeds", ", 20 seeds")
                result = f"{float(value):.4g} {unit}, {status}"
                sample = re.search(r"sample \d+", where)
                if sample and "3sigma" not in where:
                    result += f" ({sample.group(0)})"
                table.append((crossing, run, name, f"{limit} {unit}".replace("at most", "<=")
                              .replace("at least", ">="), result))
    header = ("Crossing", "Bench", "Row", "Limit", "Result")
    widths = [max(len(r[i]) for r in table + [header]) for i in range(5)]
    rule = "  ".join("=" * w for w in widths)
    print(rule)
    print("  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip())
    print(rule)
    for row in table:
        print("  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    main()
