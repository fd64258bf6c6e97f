"""Sizing, trim and sign-off of the incremental delta-sigma modulator."""

from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_name(step):
    """A run's default name, the step and the minute it started, so two runs of a day differ."""
    return f"{step}-{datetime.now():%Y-%m-%d-%H%M}"
