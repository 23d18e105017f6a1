# ============================================================================
# trimcodes.py    reads each corner's hold code
# ============================================================================
"""benches/trim_codes.csv: corner, code, and how the code was found.
benches/window_codes.csv: the trim window, whose trim rows give the code that
a trim keeps at a temperature and supply, and whose window rows give the
lowest code that a trim anywhere in the range keeps at each corner's
process."""
import csv
import os
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "benches" / "trim_codes.csv"
WINDOW_TABLE = TABLE.with_name("window_codes.csv")
WINDOW_COLUMNS = ["kind", "corner", "temp_c", "vdd_v", "code", "status", "lowest_retaining",
                  "edge_hs_mv", "cell_supply_v"]
# temperatures and supplies of a trim row match the run's within this
MATCH = 1e-6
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


def read_rows(path=WINDOW_TABLE):
    """(kind, corner, temp_c, vdd_v, code) of every row. Comment lines start with '#'."""
    found = []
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
            try:
                temp, vdd = float(row[2]), float(row[3])
            except ValueError:
                raise ValueError(f"{path}: row {','.join(row)} has no temperature or supply") from None
            code = checked_code(row[4].strip(), f"{path}, {kind} {corner}")
            found.append((kind, corner, temp, vdd, code))
    return found


def read_window(path=WINDOW_TABLE):
    """Corner name to window code, from the window rows."""
    codes = {}
    for kind, corner, _, _, code in read_rows(path):
        if kind != "window":
            continue
        if corner in codes:
            raise ValueError(f"{path}: window of {corner} is listed twice")
        codes[corner] = code
    if not codes:
        raise ValueError(f"{path}: no window rows")
    return codes


def read_trim(corner, temp, vdd, path=WINDOW_TABLE):
    """The code that a trim of CORNER's process keeps at TEMP and VDD, from the trim rows."""
    found = [code for kind, name, at_temp, at_vdd, code in read_rows(path)
             if kind == "trim" and name == corner
             and abs(at_temp - temp) < MATCH and abs(at_vdd - vdd) < MATCH]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} trim rows of {corner} at {temp:g} C and {vdd:g} V")
    return found[0]


def selected(environ, name):
    """True when `--at NAME=1` sets SIGNOFF_NAME to 1."""
    variable = f"SIGNOFF_{name.upper()}"
    text = environ.get(variable)
    if text is None:
        return False
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{variable} {text!r} is neither 0 nor 1") from None
    if value not in (0.0, 1.0):
        raise ValueError(f"{variable} {text!r} is neither 0 nor 1")
    return value == 1.0


def code_for(corner, path=TABLE, environ=os.environ, window_path=WINDOW_TABLE):
    """The corner's trimmed code, the code that `--at code=N` sets for a crossing,
    with `--at window=1` the window code of the corner's process, or with
    `--at trim=1` the code that a trim of the corner's process keeps at the
    run's temperature and supply."""
    chosen = [name for name in ("window", "trim") if selected(environ, name)]
    if "SIGNOFF_CODE" in environ:
        chosen.append("code")
    if len(chosen) > 1:
        raise ValueError(f"{' and '.join(chosen)} both choose the code")
    if chosen == ["code"]:
        try:
            code = int(float(environ["SIGNOFF_CODE"]))
        except ValueError:
            raise ValueError(f"SIGNOFF_CODE {environ['SIGNOFF_CODE']!r} is no code") from None
        if not 0 <= code <= 15:
            raise ValueError(f"code {code} from SIGNOFF_CODE is out of range")
        return code
    if chosen == ["window"]:
        codes = read_window(window_path)
        if corner not in codes:
            raise ValueError(f"{window_path}: no window code for corner {corner}")
        return codes[corner]
    if chosen == ["trim"]:
        try:
            temp, vdd = float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise ValueError("a trim code needs the run's SIGNOFF_TEMP and SIGNOFF_VDD") from None
        return read_trim(corner, temp, vdd, window_path)
    codes = read_table(path)
    if corner not in codes:
        raise ValueError(f"{path}: no trimmed code for corner {corner}")
    return codes[corner]
