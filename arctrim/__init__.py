"""Sizing, trim and sign-off of the incremental delta-sigma modulator."""

import re
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_name(step):
    """A run's default name, the step and the minute it started, so two runs of a day differ."""
    return f"{step}-{datetime.now():%Y-%m-%d-%H%M}"


def check_name(name, what="run"):
    """A run or variant name becomes one folder or file name under build/ or design/variants/."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9._-]*", name) or ".." in name:
        raise ValueError(f"a {what} name is one path element of letters, digits, '.', '_' and '-', not {name!r}")
    return name
