"""Post script of the cal bench: reads calibration.txt in the run folder."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from calibration import (CAL_VECTORS, analyse, peak_before, quiescent_supply_ma, ready_log,  # noqa: E402
                         search_times, settling)
from measure import MeasureError, read_columns  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, wave = read_columns(os.path.join(folder, "calibration.txt"), CAL_VECTORS + ["ready"])
        wave["time"] = time
        figures, window = analyse(wave, t_stop=time[-1])
        figures["idle_ma"] = quiescent_supply_ma(wave, window)
        t_release, edges, t_done = search_times(wave)
        figures.update(settling(wave, edges))
        figures.update(ready_log(wave, t_release, t_done))

        # Power-up, up to the first decision
        figures["iq_peak_ma"] = 1e3 * peak_before(wave, "i_array", edges[0])
        wave["i_supply"] = -wave["i_vcc"]
        figures["icc_peak_ma"] = 1e3 * peak_before(wave, "i_supply", edges[0])

        # Both rails over the 100 ns before the last decision, bias settled
        figures["search_supply_ma"] = quiescent_supply_ma(wave, (edges[-1] - 100e-9, edges[-1]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
