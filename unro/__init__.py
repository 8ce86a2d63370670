"""unro: a 12-track SKY130 standard-cell library for delay lines, DCOs and TDCs."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
