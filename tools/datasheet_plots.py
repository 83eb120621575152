import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DPI = 80
COLOURS = {24e9: "tab:blue", 27e9: "tab:green", 30e9: "tab:red"}


def finish(figure, path, footer):
    figure.text(0.01, 0.005, footer, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def drive(path, curves, points, footer):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6))
    for freq, curve in sorted(curves.items()):
        colour = COLOURS.get(freq, "k")
        label = f"{freq / 1e9:g} GHz"
        axes[0].plot(curve["pin_dbm"], curve["pout_dbm"], color=colour, label=label)
        axes[1].plot(curve["pin_dbm"], curve["gain_db"], color=colour, label=label)
        axes[2].plot(curve["pin_dbm"], curve["pae_pct"], color=colour, label=label)
        axes[0].axhline(curve["op1db_dbm"], color=colour, linestyle=":", linewidth=0.8)
    for point in points:
        colour = COLOURS.get(point["freq_hz"], "k")
        style = dict(marker="o", markerfacecolor="none") if point["role"] == "fit" else dict(marker="s")
        for axis, name in zip(axes, ("pout_dbm", "gain_db", "pae_pct")):
            axis.plot(point["pin_dbm"], point[name], linestyle="none", color=colour, markersize=5, **style)
    axes[0].plot([], [], "ko", markerfacecolor="none", label="transistor runs, fit")
    axes[0].plot([], [], "ks", label="transistor run, check")
    axes[0].plot([], [], "k:", linewidth=0.8, label="OP1dB")
    for axis, label in zip(axes, ("Pout (dBm)", "gain (dB)", "PAE (%)")):
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    finish(figure, path, footer)


def band(path, curve, bench_points, footer):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    ghz = curve["freq_hz"] / 1e9
    axis.plot(ghz, curve["pae_pct"], color="tab:purple", label="PAE, model")
    twin = axis.twinx()
    twin.plot(ghz, curve["pout_dbm"], color="tab:orange", label="Pout, model")
    if bench_points:
        freq = np.array([point[0] for point in bench_points]) / 1e9
        axis.plot(freq, [point[1] for point in bench_points], "D", color="tab:purple", markerfacecolor="none",
                  label="PAE, pae bench")
        twin.plot(freq, [point[2] for point in bench_points], "D", color="tab:orange", markerfacecolor="none",
                  label="Pout, pae bench")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("PAE (%)")
    twin.set_ylabel("Pout (dBm)")
    axis.grid(alpha=0.3)
    lines = axis.get_legend_handles_labels()
    more = twin.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="lower center")
    axis.set_title("3 dBm available input, typical corner", fontsize=9)
    finish(figure, path, footer)


def sparams(path, frequency, s, stability, footer):
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.6))
    ghz = frequency / 1e9
    for (row, column), name in (((0, 0), "S11"), ((1, 0), "S21"), ((0, 1), "S12"), ((1, 1), "S22")):
        axes[0].plot(ghz, 20 * np.log10(np.abs(s[:, row, column])), label=name)
    axes[0].axvspan(24, 30, color="0.9")
    axes[0].set_ylim(-50, 20)
    axes[0].set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("dB")
    axes[0].legend(fontsize=7, ncol=4, loc="lower right")
    axes[0].grid(alpha=0.3)

    stability_ghz = stability["freq_hz"] / 1e9
    axes[1].semilogy(stability_ghz, stability["k"], label=f"K (least {stability['k_min']:.3f})")
    axes[1].semilogy(stability_ghz, stability["mu"], label=f"mu (least {stability['mu_min']:.4f})")
    axes[1].axhline(1.0, color="k", linewidth=0.8)
    axes[1].set_ylim(0.8, 100)
    axes[1].set_xlabel("frequency (GHz)")
    axes[1].set_ylabel("K, mu")
    axes[1].legend(fontsize=7)
    axes[1].grid(alpha=0.3, which="both")
    axes[0].set_title("S-parameters, typical corner", fontsize=9)
    axes[1].set_title("stability, typical corner", fontsize=9)
    finish(figure, path, footer)


def collector(path, waves, footer):
    figure, axes = plt.subplots(1, len(waves), figsize=(10, 3.6), squeeze=False)
    for axis, wave in zip(axes[0], waves):
        # The last three periods of the window, in periods of f0
        periods = (wave["time"] - wave["time"][-1]) * wave["freq_hz"] + 3
        shown = periods >= 0
        axis.plot(periods[shown], wave["vcollector"][shown], color="tab:blue")
        axis.set_xlabel("time (periods of f0)")
        axis.set_ylabel("collector voltage (V)", color="tab:blue")
        twin = axis.twinx()
        twin.plot(periods[shown], 1e3 * wave["icollector"][shown], color="tab:red")
        twin.set_ylabel("array collector current (mA)", color="tab:red")
        axis.set_title(f"{wave['freq_hz'] / 1e9:g} GHz: V2/V1 {wave['v2_v1']:.3f}, V3/V1 {wave['v3_v1']:.3f}",
                       fontsize=9)
        axis.grid(alpha=0.3)
    finish(figure, path, footer)


def calibration(path, before, after, limit, footer):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    samples = np.arange(1, len(before) + 1)
    axis.plot(samples, before, "o", markerfacecolor="none", color="tab:gray", label="before trim (code 16)")
    axis.plot(samples, after, "o", color="tab:blue", label="after trim")
    for sign in (-1, 1):
        axis.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=0.8)
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("array current error (%)")
    axis.set_title(f"calibration over {len(before)} mismatch samples, cold corner", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, path, footer)
