"""Post script of the top bench: calibration figures, then PAE of the drive at its end."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from calibration import CAL_VECTORS, analyse, quiescent_supply_ma  # noqa: E402
from measure import MeasureError, fundamental_power, mean_over, pae_pct, read_columns, watts, dbm  # noqa: E402

LOAD_OHM = 50.0
WINDOW_S = 1e-9  # last ns of a 3 ns drive

# The calibration's vectors, the output and the IREF pin, in the order of the
# deck's wrdata
TOP_VECTORS = CAL_VECTORS + ["rfout", "iref"]


def read_parameters(path):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, _, value = line.partition("=")
                values[name.strip()] = float(value)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for name in ("freq_hz", "pavail_dbm", "t_rf", "t_drive"):
        if name not in values:
            raise MeasureError(f"{path} gives no {name}")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        parameters = read_parameters(os.path.join(folder, "top_params.txt"))
        time, wave = read_columns(os.path.join(folder, "top_wave.txt"), TOP_VECTORS)
        wave["time"] = time
        t_rf, t_end = parameters["t_rf"], parameters["t_rf"] + parameters["t_drive"]
        figures, window = analyse(wave, t_stop=t_rf)
        figures["idle_ma"] = quiescent_supply_ma(wave, window)
        # The IREF pin with the code held, the bench's sink drawing 50 uA: the
        # voltage at which a host's sink must deliver its current
        figures["iref_pin_v"] = mean_over(time, wave["iref"], *window)

        start = t_end - WINDOW_S
        periods = int(WINDOW_S * parameters["freq_hz"])
        p_out = fundamental_power(time, wave["rfout"], LOAD_OHM, parameters["freq_hz"], t_end, periods)
        p_dc = mean_over(time, -(wave["vcc"] * wave["i_vcc"] + wave["vdd"] * wave["i_vdd"]), start, t_end)
        p_in = watts(parameters["pavail_dbm"])
        figures["pout_dbm"] = dbm(p_out)
        figures["pdc_mw"] = 1e3 * p_dc
        figures["pae_pct"] = pae_pct(p_out, p_in, p_dc)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
