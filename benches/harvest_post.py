#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# harvest_post.py   figures of the whole-harvester benches
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kitharv import harvest_figures, measure  # noqa: E402


def rf_period_s(run_dir):
    port = measure.read_wrdata(run_dir / "port.txt", scale="yes")
    return 1 / float(harvest_figures.need(port, "f", run_dir / "port.txt")[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["surplus", "regulation", "startup", "cold_start", "brownout", "clamp", "ready_window"])
    args = parser.parse_args()
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

    if args.bench == "surplus":
        figures = list(harvest_figures.surplus_run(run_dir, rf_period_s(run_dir)).items())
    elif args.bench == "regulation":
        figures = harvest_figures.regulation_run(run_dir)
    elif args.bench in ("startup", "cold_start"):
        figures = harvest_figures.startup_run(run_dir, f"{args.bench}.txt")
    elif args.bench == "clamp":
        figures = harvest_figures.clamp_run(run_dir, rf_period_s(run_dir))
    elif args.bench == "ready_window":
        figures = harvest_figures.ready_window_run(run_dir)
    else:
        figures = harvest_figures.brownout_run(run_dir)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
