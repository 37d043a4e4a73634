# ---------------------------------------------------------------------------
# crossing_table.py   the crossing table of doc/crossings.md
# ---------------------------------------------------------------------------
"""Collects the runs of `make crossings BENCH=...` into one Markdown table.

Each run folder build/crossings/BENCH/CORNER holds the spec/table.md that
signoff sim leaves. The table takes each row's worst figure and status from
there as printed; a bench or corner with no table is shown as "not run".

    python3 -m kitharv.crossing_table BENCH ...     print the table
"""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
CONFIGS = (ROOT / "signoff" / "harvester.toml", ROOT / "signoff" / "harvester.limits.toml")
CORNERS = ("ss_cold_1v9", "ff_hot_1v45", "ss_hot", "ff_cold", "ss_rc_low", "ff_rc_high")
# rows that reach the crossings from a corner of the specification by their own
# temperature and store voltage: at a crossing corner they would cross again,
# so they are left out
OWN_CROSSINGS = ("phase_margin_crossings", "limiter_travel_crossings",
                 "limiter_peak_crossings", "cold_start_crossings")


def row_names():
    """Row name by its 'about' text, from the harvester's configuration."""
    names = {}
    for config in CONFIGS:
        for spec in tomllib.loads(config.read_text()).get("spec", []):
            names[spec.get("about", spec["name"])] = spec["name"]
    return names


def read_table(path):
    """Rows of a signoff spec/table.md: about, limit, worst, unit, status."""
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: unread line {line!r}")
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, limit, worst, unit, status))
    return rows


def short_status(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "MISSED"
    return status


def table(benches):
    names = row_names()
    figures = {}
    order = []
    for bench in benches:
        for corner in CORNERS:
            path = RUNS / bench / corner / "spec" / "table.md"
            if not path.is_file():
                continue
            for about, limit, worst, unit, status in read_table(path):
                row = names.get(about, about)
                if row in OWN_CROSSINGS:
                    continue
                key = (bench, row, limit, unit)
                if key not in figures:
                    figures[key] = {}
                    order.append(key)
                figures[key][corner] = f"{worst} {short_status(status)}"
    lines = ["| bench | row | limit | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for key in order:
        bench, row, limit, unit = key
        cells = [figures[key].get(corner, "not run") for corner in CORNERS]
        lines.append(f"| {bench} | {row} | {limit} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    benches = (argv if argv is not None else sys.argv[1:])
    if not benches:
        print(__doc__)
        return 2
    print(table(benches))
    return 0


if __name__ == "__main__":
    sys.exit(main())
