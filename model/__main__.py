"""python3 -m model check RUN | sweep RUN ... | mismatch RUN ..."""

import argparse
import sys

from . import load
from .blocks import read_json
from .errors import ModelError
from .records import CHECK_DBM, CHECK_HZ, mismatch, sweep


def check(run):
    """The model's and the transistors' PAE at 27 GHz and 3 dBm, side by side."""
    amplifier = load(run)
    checks = [entry for entry in read_json(f"{run}/fit.json").get("checks", [])
              if entry.get("freq_hz") == CHECK_HZ and entry.get("pin_dbm") == CHECK_DBM]
    if len(checks) != 1:
        raise ModelError(f"{run}/fit.json holds no single check at 27 GHz and 3 dBm")
    entry = checks[0]
    model_pae = amplifier.pae_pct(CHECK_HZ, CHECK_DBM)
    print(f"PAE at 27 GHz, 3 dBm, {amplifier.corner} corner")
    print(f"  model        {model_pae:6.2f} %")
    print(f"  transistors  {entry['transistor_pae_pct']:6.2f} %")
    print(f"  difference   {model_pae - entry['transistor_pae_pct']:+6.2f} points")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check")
    checking.add_argument("run")
    for name in ("sweep", "mismatch"):
        record = commands.add_parser(name)
        record.add_argument("run")
        record.add_argument("--status", required=True, help="file holding the bench's exit status")
        record.add_argument("--log", required=True, help="what signoff printed for the run")
        record.add_argument("--out", required=True)
        record.add_argument("--made-by", required=True, help="the command to name in the record")
        if name == "mismatch":
            record.add_argument("--draws", type=int, required=True)
            record.add_argument("--seed", type=int, required=True)
    arguments = parser.parse_args()
    try:
        if arguments.command == "check":
            check(arguments.run)
            return 0
        if arguments.command == "sweep":
            return sweep(arguments.run, arguments.status, arguments.log, arguments.out, arguments.made_by)
        return mismatch(arguments.run, arguments.status, arguments.log, arguments.out, arguments.made_by,
                        arguments.draws, arguments.seed)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
