"""Post script of the cal bench: reads calibration.txt in the run folder."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from calibration import CAL_VECTORS, analyse, quiescent_supply_ma  # noqa: E402
from measure import MeasureError, read_columns  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, wave = read_columns(os.path.join(folder, "calibration.txt"), CAL_VECTORS)
        wave["time"] = time
        figures, window = analyse(wave, t_stop=time[-1])
        figures["idle_ma"] = quiescent_supply_ma(wave, window)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
