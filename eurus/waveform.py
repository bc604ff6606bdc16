"""Raw file access"""

import pathlib

import numpy as np


class RawFileError(RuntimeError):
    """A raw file that is missing, unreadable or short of a trace."""


def read_traces(path, names):
    """Return the named traces of an ngspice raw file as real or complex numpy arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")

    # spicelib raises many kinds of errors on a damaged file, so all of them are turned into one
    try:
        from spicelib import RawRead
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        present = set(raw.get_trace_names())
    except Exception as error:  # noqa: BLE001
        raise RawFileError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    lookup = {name.lower(): name for name in present}
    traces = {}
    for name in names:
        stored = lookup.get(name.lower())
        if stored is None:
            raise RawFileError(f"{path}: trace {name} missing (has {', '.join(sorted(present))})")
        try:
            values = np.asarray(raw.get_trace(stored).get_wave(), dtype=complex)
        except Exception as error:  # noqa: BLE001
            raise RawFileError(f"{path}: trace {name} unreadable ({error})") from error
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: trace {name} is empty or not finite")
        if not np.any(values.imag):
            values = values.real
        traces[name] = values

    lengths = {values.size for values in traces.values()}
    if len(lengths) != 1:
        raise RawFileError(f"{path}: traces differ in length {sorted(lengths)}")
    return traces
