"""Fails a small-signal run whose operating point came only from the transient fallback."""

import os
import sys
from pathlib import Path

FALLBACK = "Transient op"


class OperatingPointError(RuntimeError):
    """The operating point was not found by the ordinary solver."""


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path}: no simulator log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise OperatingPointError(f"{path}: empty simulator log")
    if FALLBACK in text:
        raise OperatingPointError(f"{path}: the operating point converged only by the transient fallback")


def main():
    check_log(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    print("operating point: solved directly")


if __name__ == "__main__":
    try:
        main()
    except OperatingPointError as error:
        sys.exit(f"op_guard: {error}")
