"""Tables written by ngspice's wrdata."""

import os
import pathlib

import numpy as np


def read_table(path):
    """Rows of numbers, all of one width; a first line of vector names is skipped."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 0:
                continue
            raise ValueError(f"{path}:{number + 1}: not a row of numbers") from None
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError(f"{path}: empty or ragged table")
    return np.array(rows)


def run_file(name):
    """A relative name lies in the sign-off run folder when SIGNOFF_DIR is set."""
    path = pathlib.Path(name)
    if path.is_absolute():
        return path
    return pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".") / path
