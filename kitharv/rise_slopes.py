# ---------------------------------------------------------------------------
# rise_slopes.py   ldo_rise over the store's slope, tabulated
# ---------------------------------------------------------------------------
"""ldo_rise at every corner and load with the store's fast rise over several times.

The bench raises the store from 1.45 V to 1.75 V over dfast, falls back and
rises again at 10 mV/us; VOUT's lowest and highest over the whole run are its
two vout_v lines, and fast_slope_mv_us is the fast rise's slope. The table
gives, at each corner and load, the largest slope up to which every slope run
held VOUT within 1.14..1.26 V.

    python3 -m kitharv.rise_slopes --times 30e-6,10e-6,5e-6 -j 2
"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/harvester.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS_A = (0, 5e-6, 2e-5)
VOUT_LOW_V = 1.14
VOUT_HIGH_V = 1.26
RUNS = ROOT / "build" / "rise_slopes"


class SlopeError(Exception):
    pass


# ---- one run ---------------------------------------------------------------

def printed(text, name):
    """Every value that a run printed as 'name = number'."""
    values = []
    for found in re.finditer(rf"^{name} = (\S+)\s*$", text, re.MULTILINE):
        try:
            values.append(float(found.group(1)))
        except ValueError:
            raise SlopeError(f"{name} = {found.group(1)}: not a number") from None
    return values


def run_record(run_dir):
    """(corner, load in A, slope in mV/us, lowest VOUT, highest VOUT) of one run folder."""
    run_dir = Path(run_dir)
    where = re.match(r"(.+?)_dfast_[^_]+_iload_([-+0-9.e]+)$", run_dir.name)
    if not where:
        raise SlopeError(f"{run_dir}: no corner, dfast and iload in the folder's name")
    log = run_dir / "run.log"
    if not log.is_file():
        raise SlopeError(f"{log}: missing")
    text = log.read_text(errors="replace")
    vout = printed(text, "vout_v")
    slope = printed(text, "fast_slope_mv_us")
    if len(vout) != 2 or len(slope) != 1:
        raise SlopeError(f"{log}: {len(vout)} vout_v and {len(slope)} fast_slope_mv_us lines, not 2 and 1")
    if not all(math.isfinite(v) for v in vout + slope) or slope[0] <= 0:
        raise SlopeError(f"{log}: vout_v {vout}, fast_slope_mv_us {slope}")
    return where.group(1), float(where.group(2)), slope[0], min(vout), max(vout)


# ---- table -----------------------------------------------------------------

def holds(low_v, high_v):
    return VOUT_LOW_V <= low_v and high_v <= VOUT_HIGH_V


def largest_holding_slope(runs):
    """Largest slope up to which every run held VOUT in its window.

    runs are (slope, lowest VOUT, highest VOUT) in any order; None when the
    gentlest slope already misses.
    """
    largest = None
    for slope, low_v, high_v in sorted(runs):
        if not holds(low_v, high_v):
            break
        largest = slope
    return largest


def table(records):
    """{(corner, load): (largest holding slope, [(slope, low, high), ...])}."""
    grouped = {}
    for corner, load, slope, low_v, high_v in records:
        grouped.setdefault((corner, load), []).append((slope, low_v, high_v))
    return {key: (largest_holding_slope(runs), sorted(runs)) for key, runs in grouped.items()}


# ---- sweep -----------------------------------------------------------------

def sweep(times_s, jobs):
    out = RUNS
    command = ["signoff", "sim", CONFIG, "ldo_rise", "--corner", ",".join(CORNERS), "--samples", "0",
               "--at", "dfast=" + ",".join(f"{t:g}" for t in times_s), "--out", str(out), "-j", str(jobs)]
    # a row missed at a steep slope makes signoff exit non-zero, so each run
    # is judged by what it printed
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folders = sorted((out / "spec" / "ldo_rise").glob("*"))
    expected = len(CORNERS) * len(LOADS_A) * len(times_s)
    if len(folders) != expected:
        raise SlopeError(f"{' '.join(command)}: {len(folders)} runs, not {expected}\n"
                         f"{result.stdout}\n{result.stderr}")
    return [run_record(folder) for folder in folders]


def report(records):
    rows = table(records)
    print(f"{'corner':8} {'load (uA)':>9}  {'largest slope held (mV/us)':>26}  VOUT at each slope (V)")
    for corner in CORNERS:
        for load in LOADS_A:
            key = next((k for k in rows if k[0] == corner and math.isclose(k[1], load)), None)
            if key is None:
                raise SlopeError(f"no runs at {corner}, {load * 1e6:g} uA")
            largest, runs = rows[key]
            shown = "none" if largest is None else f"{largest:.1f}"
            spans = "  ".join(f"{slope:.0f}: {low:.4f}..{high:.4f}" for slope, low, high in runs)
            print(f"{corner:8} {load * 1e6:9g}  {shown:>26}  {spans}")
    largest = [value for value, _ in rows.values()]
    if any(value is None for value in largest):
        print("largest slope held at every corner and load: none")
    else:
        print(f"largest slope held at every corner and load: {min(largest):.1f} mV/us")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--times", required=True, help="dfast values in seconds, commas between")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim runs at once")
    args = parser.parse_args(argv)
    times_s = [float(t) for t in args.times.split(",")]
    report(sweep(times_s, args.jobs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
