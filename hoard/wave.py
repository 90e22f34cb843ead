"""Reading ngspice ``wrdata`` output.

The benches write with ``set wr_singlescale`` and ``set wr_vecnames``, so a file is:

    time  v(vp)  i(vteg)          <- one header line: the scale's name, then vector names
    0.000000e+00  1.0e-01  0.0     <- rows of numbers, one column per name
    ...

Only that format is accepted. Anything else (no header, a scale column repeated for
every vector as ngspice writes without wr_singlescale, complex vectors written as
real/imaginary column pairs, garbled or non-finite numbers, a scale that goes
backwards) raises WaveError, with the file name and line number in the message.
"""

import math
import os
from collections.abc import Mapping

import numpy as np


class WaveError(ValueError):
    """A wrdata file is missing, empty or malformed, or a vector is absent."""


class MissingWaveError(WaveError, KeyError):
    """A requested vector name is not in the file (a KeyError and a WaveError)."""

    def __str__(self):
        # KeyError would otherwise print the message with quotes around it.
        return str(self.args[0]) if self.args else ""


class Waves(Mapping):
    """Vectors read from one wrdata file: name -> 1-D numpy array (float64).

    Every column of the file is a key, the scale included (e.g. "time").
    Attributes:
        t           the scale (seconds for a transient), same as self[scale_name]
        scale_name  the header's first name, e.g. "time"
        names       all names in header order, scale first
        path        the file read, or None
    Looking a name up tries the exact name first, then a case-insensitive match
    (ngspice lower-cases vector names). An absent name raises MissingWaveError,
    whose message lists the names that are present.
    """

    def __init__(self, names, columns, path=None):
        names = list(names)
        if not names:
            raise WaveError("Waves needs at least the scale")
        if len(names) != len(columns):
            raise WaveError("Waves: %d names for %d columns" % (len(names), len(columns)))
        self._data = {}
        for name, col in zip(names, columns):
            if name in self._data:
                raise WaveError("Waves: name %r given twice" % name)
            self._data[name] = np.asarray(col, dtype=float)
        self.names = names
        self.scale_name = names[0]
        self.path = path

    @property
    def t(self):
        """The scale column (time in seconds for a transient)."""
        return self._data[self.scale_name]

    def _resolve(self, name):
        if name in self._data:
            return name
        folded = [n for n in self.names if n.lower() == str(name).lower()]
        if len(folded) == 1:
            return folded[0]
        where = " in %s" % self.path if self.path else ""
        raise MissingWaveError(
            "no vector %r%s; available: %s" % (name, where, ", ".join(self.names)))

    def __getitem__(self, name):
        return self._data[self._resolve(name)]

    def __contains__(self, name):
        try:
            self._resolve(name)
        except MissingWaveError:
            return False
        return True

    def __iter__(self):
        return iter(self.names)

    def __len__(self):
        return len(self.names)

    def __repr__(self):
        return "Waves(%s, %d points, path=%r)" % (", ".join(self.names), len(self.t), self.path)


def _number(field, where):
    """One data field as a finite float; WaveError otherwise (nan and inf are garbled)."""
    if "_" in field:  # float() would accept "1_0"; ngspice never writes it
        raise WaveError("%s: not a number: %r" % (where, field))
    try:
        value = float(field)
    except ValueError:
        raise WaveError("%s: not a number: %r" % (where, field)) from None
    if not math.isfinite(value):
        raise WaveError("%s: non-finite value %r (garbled output)" % (where, field))
    return value


def _looks_numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _parse_rows(rows, ncol, path):
    """The data rows as an (n, ncol) float array; WaveError naming the first bad line."""
    flat = [x for _, fields in rows for x in fields]
    data = None
    if "_" not in "".join(flat):
        try:
            data = np.array(flat, dtype=float).reshape(len(rows), ncol)  # fast path
        except ValueError:
            data = None
        if data is not None and np.all(np.isfinite(data)):
            return data
    # slow path: find the offending field for the message
    for lineno, fields in rows:
        where = "%s:%d" % (path, lineno)
        for x in fields:
            _number(x, where)
    raise WaveError("%s: unparseable data" % path)  # not reached: _number raised


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale + wr_vecnames) into a Waves.

    Blank lines are skipped. The scale (first column) must never decrease; equal
    consecutive values are allowed (ngspice repeats a time point at breakpoints).
    Raises WaveError for: a missing or unreadable file, an empty file, a header with
    no data rows, a header that is numbers (no wr_vecnames) or repeats a name (no
    wr_singlescale), a row whose column count differs from the header, a field that is
    not a finite number (nan, inf, text), and a decreasing scale.
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="replace") as f:
            lines = f.readlines()
    except FileNotFoundError:
        raise WaveError("wrdata file not found: %s" % path) from None
    except OSError as e:
        raise WaveError("cannot read wrdata file %s: %s" % (path, e)) from None

    numbered = [(i + 1, fields) for i, fields in enumerate(map(str.split, lines)) if fields]
    if not numbered:
        raise WaveError("%s: empty file (no header, no data)" % path)

    header_line, names = numbered[0]
    if _looks_numeric(names[0]):  # the scale name is a number: no wr_vecnames
        raise WaveError("%s:%d: header expected (set wr_vecnames), got numbers: %s"
                        % (path, header_line, " ".join(names[:6])))
    seen = set()
    for n in names:
        if n in seen:
            raise WaveError("%s:%d: name %r repeated in header; only the wr_singlescale "
                            "format (one scale column) is accepted" % (path, header_line, n))
        seen.add(n)
    if len(names) < 2:
        raise WaveError("%s:%d: header has only the scale %r, no vectors"
                        % (path, header_line, names[0]))

    rows = numbered[1:]
    if not rows:
        raise WaveError("%s: header but no data rows" % path)

    ncol = len(names)
    for lineno, fields in rows:
        if len(fields) != ncol:
            raise WaveError("%s:%d: %d columns, header has %d (%s)"
                            % (path, lineno, len(fields), ncol, " ".join(names)))
    data = _parse_rows(rows, ncol, path)

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps < 0):
        k = int(np.argmax(steps < 0))
        raise WaveError("%s:%d: scale %r decreases from %r to %r"
                        % (path, rows[k + 1][0], names[0], scale[k], scale[k + 1]))

    return Waves(names, [data[:, j].copy() for j in range(ncol)], path=path)
