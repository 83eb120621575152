"""Behavioural model of iseran-pa, fitted to the block runs of one corner."""

from pathlib import Path

from .amplifier import Amplifier
from .bias import Calibration
from .blocks import read_blocks, read_fit
from .errors import ModelError

__all__ = ["Amplifier", "Calibration", "ModelError", "load"]


def load(run_folder):
    """The amplifier of a model bench run, from its blocks.json and fit.json."""
    folder = Path(run_folder)
    if not folder.is_dir():
        raise ModelError(f"{folder} is not a folder")
    blocks = read_blocks(folder / "blocks.json")
    fit = read_fit(folder / "fit.json")
    if fit["corner"] != blocks["corner"]:
        raise ModelError(f"{folder}: the fit is of corner {fit['corner']}, the block runs of {blocks['corner']}")
    return Amplifier(blocks, fit["stages"])
