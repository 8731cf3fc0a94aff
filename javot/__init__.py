"""javot: a SKY130 standard-cell library on a 7-track row."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
