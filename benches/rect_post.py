#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rect_post.py   efficiency figures from a rect_eff or rect_conv run
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kitharv.rectifier_figures import figures  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(run_dir).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
