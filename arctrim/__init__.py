"""Sizing, trim and sign-off of the incremental delta-sigma modulator."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
