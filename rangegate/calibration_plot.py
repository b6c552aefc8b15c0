# ----------------------------------------------------------------
# calibration_plot.py
# Trim code and CAL_DONE against time, from the recalibration run
# ----------------------------------------------------------------
"""python3 -m rangegate.calibration_plot RECAL_FOLDER PNG TITLE"""
import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, column, read_table


def trim_code(table, vdd):
    """The trim word at every time point, from the six trim nets."""
    code = np.zeros_like(column(table, "time"))
    for bit in range(6):
        code += (column(table, f"v(xdut.trim{bit})") > 0.5 * vdd) * (1 << bit)
    return code


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, png, title = Path(argv[0]), Path(argv[1]), argv[2]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        table = read_table(folder / "recal.dat")
        time = column(table, "time") * 1e6
        code = trim_code(table, vdd)
        done = column(table, "v(cal_done)") / vdd
        request = column(table, "v(cal_req)") / vdd
    except WaveError as error:
        print(f"calibration_plot: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [3, 1]})
    axes[0].step(time, code, where="post", linewidth=1)
    axes[0].set_ylabel("trim code")
    axes[0].set_ylim(-2, 66)
    axes[0].set_title(title, fontsize=8)
    axes[1].plot(time, done, label="CAL_DONE", linewidth=1)
    axes[1].plot(time, request, label="CAL_REQ", linewidth=1)
    axes[1].set_ylabel("level / VDD")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
