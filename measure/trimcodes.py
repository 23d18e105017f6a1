# ============================================================================
# trimcodes.py    reads each corner's hold code
# ============================================================================
"""benches/trim_codes.csv: corner, code, and how the code was found."""
import csv
import os
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "benches" / "trim_codes.csv"


def read_table(path=TABLE):
    """Corner name to code. Comment lines start with '#'."""
    codes = {}
    with open(path, newline="") as handle:
        rows = csv.reader(line for line in handle if not line.startswith("#"))
        header = next(rows, None)
        if header is None or [name.strip() for name in header[:2]] != ["corner", "code"]:
            raise ValueError(f"{path}: first row must name the columns corner, code")
        for row in rows:
            if not row:
                continue
            corner, code = row[0].strip(), int(row[1])
            if not 0 <= code <= 15:
                raise ValueError(f"{path}: code {code} of {corner} is out of range")
            if corner in codes:
                raise ValueError(f"{path}: {corner} is listed twice")
            codes[corner] = code
    return codes


def code_for(corner, path=TABLE, environ=os.environ):
    """The corner's trimmed code, or the code that `--at code=N` sets for a crossing."""
    if "SIGNOFF_CODE" in environ:
        code = int(float(environ["SIGNOFF_CODE"]))
        if not 0 <= code <= 15:
            raise ValueError(f"code {code} from SIGNOFF_CODE is out of range")
        return code
    codes = read_table(path)
    if corner not in codes:
        raise ValueError(f"{path}: no trimmed code for corner {corner}")
    return codes[corner]
