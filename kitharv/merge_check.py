# ---------------------------------------------------------------------------
# merge_check.py   rows on merged and finger-by-finger netlists compared
# ---------------------------------------------------------------------------
"""Compares each row's figures from two sets of signoff sim run folders.

make merge-check runs each drawn block's own row on the merged netlist
(build/merge-check/merged/NAME) and on Magic's finger-by-finger one
(build/merge-check/fingers/NAME); each run folder holds spec/values.csv with
one line a row and place. This prints one table line a row and place with
both figures and their difference (merged less fingers).

    python3 -m kitharv.merge_check build/merge-check
"""
import csv
import sys
from pathlib import Path


class CheckError(ValueError):
    """A run folder whose figures are missing or cannot be read."""


# ---- reading ---------------------------------------------------------------

def read_values(path):
    """{(row, where): (value, unit)} from a signoff sim values.csv.

    A row may give more than one value at one place (a 3-sigma row gives its
    low and its high end): the second is keyed 'WHERE, value 2', and so on.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such values file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise CheckError(f"{path}: not a values file (no row, where, value, unit columns)")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CheckError(f"{path}:{number}: value '{record['value']}' is not a number") from None
            key, count = (record["row"], record["where"]), 1
            while key in values:
                count += 1
                key = (record["row"], f"{record['where']}, value {count}")
            values[key] = (value, record["unit"])
    if not values:
        raise CheckError(f"{path}: no figures")
    return values


# ---- comparing -------------------------------------------------------------

def compare(merged, fingers, name="run"):
    """Lines (row, where, merged, fingers, merged less fingers, unit), in the merged run's order."""
    missing = sorted(set(merged) ^ set(fingers))
    if missing:
        row, where = missing[0]
        raise CheckError(f"{name}: {row} at {where} is in one run and not the other")
    lines = []
    for key, (value, unit) in merged.items():
        finger_value, _ = fingers[key]
        lines.append((key[0], key[1], value, finger_value, value - finger_value, unit))
    return lines


def compare_folders(folder):
    """Every NAME that has both build/merge-check/merged/NAME and fingers/NAME, compared."""
    folder = Path(folder)
    names = sorted(path.name for path in (folder / "merged").glob("*") if path.is_dir())
    if not names:
        raise CheckError(f"{folder}: no run folders under merged/")
    lines = []
    for name in names:
        merged = read_values(folder / "merged" / name / "spec" / "values.csv")
        fingers = read_values(folder / "fingers" / name / "spec" / "values.csv")
        lines.extend(compare(merged, fingers, name))
    return lines


def table(lines):
    text = ["| row | where | merged | fingers | merged less fingers | unit |", "|---|---|---|---|---|---|"]
    text += [f"| {row} | {where} | {merged:.5g} | {fingers:.5g} | {difference:+.3g} | {unit} |"
             for row, where, merged, fingers, difference, unit in lines]
    return "\n".join(text)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m kitharv.merge_check FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(compare_folders(arguments[0])))
    except CheckError as error:
        print(f"merge_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
