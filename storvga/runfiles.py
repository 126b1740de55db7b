"""Reading what a bench run leaves in its folder."""

import os

from storvga.measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def run_log(folder=None):
    path = os.path.join(folder or run_folder(), "run.log")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def tagged_rows(text, tag, columns):
    """Numbers of every line that starts with tag; each line must hold exactly columns numbers."""
    rows = []
    for line in text.splitlines():
        if not line.startswith(tag):
            continue
        fields = line[len(tag):].split()
        if len(fields) != columns:
            raise MeasureError(f"line '{line}' has {len(fields)} fields, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"line '{line}' is not numeric") from error
    return rows


def columns(path, count):
    """Numeric columns of an ngspice wrdata file."""
    import numpy as np

    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != count:
        raise MeasureError(f"{path} has {data.shape[1] if data.size else 0} columns, not {count}")
    return [data[:, index] for index in range(count)]


def figures(folder):
    """Every 'name = number' line of a run's log and post log; a name printed twice must agree."""
    found = {}
    read = 0
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        read += 1
        with open(path) as handle:
            for line in handle:
                parts = line.split("=")
                if len(parts) != 2:
                    continue
                key, text = parts[0].strip(), parts[1].strip()
                if not key.isidentifier():
                    continue
                try:
                    value = float(text)
                except ValueError:
                    continue
                if key in found and found[key] != value:
                    raise MeasureError(f"{key} printed as {found[key]} and {value} in {folder}")
                found[key] = value
    if read == 0:
        raise MeasureError(f"no run.log or post.log in {folder}")
    return found


def named_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name, with time first."""
    import numpy as np

    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no header line that starts with time")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape[1] if data.size else 0} columns under {len(header)} names")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}
