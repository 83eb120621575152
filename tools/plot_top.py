"""Draws the top bench's waveforms from one run folder into a PNG.

Usage: python3 tools/plot_top.py RUN_FOLDER OUTPUT.png RUN_NAME

RUN_NAME names the run in the plot, for example "full run of commit abc1234".
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
from measure import read_columns  # noqa: E402
from top import TOP_VECTORS, read_parameters  # noqa: E402


def main(folder, output, run_name):
    time, wave = read_columns(os.path.join(folder, "top_wave.txt"), TOP_VECTORS)
    parameters = read_parameters(os.path.join(folder, "top_params.txt"))
    microseconds = time * 1e6
    level = np.maximum(wave["vdd"] / 2, 0.3)
    code = sum((wave[f"code{k}"] > level).astype(int) << k for k in range(5))
    calibrating = time < parameters["t_rf"]

    figure, axes = plt.subplots(4, 1, figsize=(8, 9))
    axes[0].plot(microseconds[calibrating], wave["vcc"][calibrating], label="VCC")
    axes[0].plot(microseconds[calibrating], wave["vdd"][calibrating], label="VDD")
    axes[0].plot(microseconds[calibrating], wave["rst_n"][calibrating], label="RST_N")
    axes[0].plot(microseconds[calibrating], wave["done"][calibrating], label="DONE")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", ncol=4, fontsize=8)
    axes[0].set_title("Power-up and calibration, then 27 GHz at 3 dBm (typical corner)")

    axes[1].step(microseconds[calibrating], code[calibrating], where="post", color="k", label="code")
    axes[1].set_ylabel("DAC code")
    twin = axes[1].twinx()
    twin.plot(microseconds[calibrating], 1e3 * wave["vrep"][calibrating], label="vrep", color="tab:red")
    twin.plot(microseconds[calibrating], 1e3 * wave["vref"][calibrating], label="vref", color="tab:green")
    twin.set_ylabel("mV")
    twin.set_ylim(200, 400)
    twin.legend(loc="lower right", fontsize=8)

    axes[2].plot(microseconds[calibrating], 1e3 * wave["i_array"][calibrating], color="tab:purple")
    axes[2].axhline(6.0, color="gray", linestyle=":")
    axes[2].set_ylabel("array mA")
    axes[2].set_ylim(0, 10)
    axes[2].set_xlabel("time (us)")

    end = parameters["t_rf"] + parameters["t_drive"]
    last = time > end - 0.2e-9
    axes[3].plot(1e9 * (time[last] - end), wave["rfout"][last])
    axes[3].set_ylabel("RFOUT (V)")
    axes[3].set_xlabel("time before the end of the drive (ns)")

    figure.suptitle(f"top bench, {run_name}; drawn by tools/plot_top.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:4])
