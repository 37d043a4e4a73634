#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ldo_noise_post.py   LDO output noise with the divider's thermal noise
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kitharv import measure, model  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    sheet_ohm = model.XHIGH_PO_SHEET_OHM[os.environ["SIGNOFF_RES"]]
    devices = model.subckt_devices((run_dir / "cells.spice").read_text(), "ldo_core")

    spectrum = measure.read_wrdata(run_dir / "noise.txt", scale="frequency")
    frequency = spectrum["frequency"]
    output = spectrum["onoise_spectrum"]
    gain = output / spectrum["inoise_spectrum"]

    r_top, r_bottom = (model.divider_side_ohm(devices, side, sheet_ohm)
                       for side in (model.DIVIDER_TOP, model.DIVIDER_BOTTOM))
    divider = model.divider_noise_density(temp_c, r_top, r_bottom, gain)
    spice_uvrms = 1e6 * model.rms_noise(frequency, output)
    divider_uvrms = 1e6 * model.rms_noise(frequency, divider)
    total_uvrms = 1e6 * model.rms_noise(frequency, (output ** 2 + divider ** 2) ** 0.5)

    print(f"noise_spice_uvrms = {spice_uvrms:.6g}")
    print(f"noise_divider_uvrms = {divider_uvrms:.6g}")
    print(f"divider_nv_rthz = {1e9 * divider[0]:.6g}")
    print(f"noise_uvrms = {total_uvrms:.6g}")


if __name__ == "__main__":
    main()
