# ============================================================================
# trimcodes.py    reads each corner's hold code
# ============================================================================
"""benches/trim_codes.csv: corner, code, and how the code was found.
benches/window_codes.csv: the trim window, whose window rows give the
lowest code that a trim anywhere in -40 to 105 C keeps at each corner's
process."""
import csv
import os
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "benches" / "trim_codes.csv"
WINDOW_TABLE = TABLE.with_name("window_codes.csv")
WINDOW_COLUMNS = ["kind", "corner", "temp_c", "code", "status", "lowest_retaining",
                  "edge_hs_mv", "cell_supply_v"]
WINDOW_KINDS = ("trim", "held", "window")


def checked_code(text, where):
    try:
        code = int(text)
    except ValueError:
        raise ValueError(f"{where}: code {text!r} is not a whole number") from None
    if not 0 <= code <= 15:
        raise ValueError(f"{where}: code {code} is out of range")
    return code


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
            corner = row[0].strip()
            code = checked_code(row[1].strip() if len(row) > 1 else "", f"{path}, {corner}")
            if corner in codes:
                raise ValueError(f"{path}: {corner} is listed twice")
            codes[corner] = code
    return codes


def read_window(path=WINDOW_TABLE):
    """Corner name to window code, from the window rows. Comment lines start with '#'."""
    codes = {}
    with open(path, newline="") as handle:
        rows = csv.reader(line for line in handle if not line.startswith("#"))
        header = next(rows, None)
        if header is None or [name.strip() for name in header] != WINDOW_COLUMNS:
            raise ValueError(f"{path}: first row must name the columns {', '.join(WINDOW_COLUMNS)}")
        for row in rows:
            if not row:
                continue
            if len(row) != len(WINDOW_COLUMNS):
                raise ValueError(f"{path}: row {','.join(row)} has {len(row)} fields")
            kind, corner = row[0].strip(), row[1].strip()
            if kind not in WINDOW_KINDS:
                raise ValueError(f"{path}: row kind {kind!r} is not one of {', '.join(WINDOW_KINDS)}")
            code = checked_code(row[3].strip(), f"{path}, {kind} {corner}")
            if kind != "window":
                continue
            if corner in codes:
                raise ValueError(f"{path}: window of {corner} is listed twice")
            codes[corner] = code
    if not codes:
        raise ValueError(f"{path}: no window rows")
    return codes


def window_selected(environ):
    """True when `--at window=1` asks for the window code."""
    text = environ.get("SIGNOFF_WINDOW")
    if text is None:
        return False
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_WINDOW {text!r} is neither 0 nor 1") from None
    if value not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_WINDOW {text!r} is neither 0 nor 1")
    return value == 1.0


def code_for(corner, path=TABLE, environ=os.environ, window_path=WINDOW_TABLE):
    """The corner's trimmed code, the code that `--at code=N` sets for a crossing,
    or with `--at window=1` the window code of the corner's process."""
    window = window_selected(environ)
    if "SIGNOFF_CODE" in environ:
        if window:
            raise ValueError("SIGNOFF_CODE and SIGNOFF_WINDOW both choose the code")
        try:
            code = int(float(environ["SIGNOFF_CODE"]))
        except ValueError:
            raise ValueError(f"SIGNOFF_CODE {environ['SIGNOFF_CODE']!r} is no code") from None
        if not 0 <= code <= 15:
            raise ValueError(f"code {code} from SIGNOFF_CODE is out of range")
        return code
    if window:
        codes = read_window(window_path)
        if corner not in codes:
            raise ValueError(f"{window_path}: no window code for corner {corner}")
        return codes[corner]
    codes = read_table(path)
    if corner not in codes:
        raise ValueError(f"{path}: no trimmed code for corner {corner}")
    return codes[corner]
