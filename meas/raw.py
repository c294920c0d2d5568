# ----------------------------------------------------------------
# raw.py: strict reader of ngspice raw files
# ----------------------------------------------------------------
# Anything but a complete, finite, well-formed plot raises RawError. ngspice writes
# "No. Points: 0" at the start of a run and fixes it at the end, so a killed run leaves a
# header that declares fewer points than follow it.

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    """The raw file is missing, malformed, incomplete or holds bad numbers."""


def canonical(name: str) -> str:
    """One spelling per vector: 'V(X)' and 'x' -> 'x'; 'vdd#branch' -> 'i(vdd)'."""
    s = name.strip().lower()
    if s.startswith("v(") and s.endswith(")") and "," not in s:
        return s[2:-1].strip()
    if s.endswith("#branch"):
        return "i(" + s[: -len("#branch")] + ")"
    return s


@dataclass
class Raw:
    """One plot of a raw file: `data` has one column per vector, column 0 is the scale."""

    path: str
    title: str
    plotname: str
    flags: str
    names: list[str]
    kinds: list[str]
    data: np.ndarray = field(repr=False)

    @property
    def is_complex(self) -> bool:
        return np.iscomplexobj(self.data)

    @property
    def npoints(self) -> int:
        return self.data.shape[0]

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    @property
    def time(self) -> np.ndarray:
        """The time scale of a transient plot, in seconds."""
        if self.kinds[0] != "time":
            raise RawError(f"{self.path}: plot '{self.plotname}' has no time scale")
        return self.data[:, 0].real

    def has(self, name: str) -> bool:
        key = canonical(name)
        return any(canonical(n) == key for n in self.names)

    def vec(self, name: str) -> np.ndarray:
        """A vector by name: case-insensitive, v(x) = x, i(v1) = v1#branch."""
        key = canonical(name)
        for i, n in enumerate(self.names):
            if canonical(n) == key:
                return self.data[:, i]
        raise RawError(f"{self.path}: no vector '{name}' (have: {', '.join(self.names)})")


_FLOAT = np.dtype("<f8")


def _header(buf: bytes, pos: int, path: str) -> tuple[dict, list, list, int, str]:
    """One plot header from pos: fields, names, kinds, data start, mode."""
    fields: dict[str, str] = {}
    while True:
        end = buf.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before 'Binary:' or 'Values:'")
        line = buf[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.strip() in ("Binary:", "Values:"):
            raise RawError(f"{path}: '{line.strip()}' before 'Variables:'")
        if line.strip() == "Variables:":
            break
        if ":" not in line:
            raise RawError(f"{path}: bad header line '{line}'")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"{path}: header has no '{key}' field")
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: bad 'No. Variables' or 'No. Points' field") from None
    if nvars < 1:
        raise RawError(f"{path}: {nvars} variables")
    fields["nvars"], fields["npoints"] = nvars, npoints

    names, kinds = [], []
    for i in range(nvars):
        end = buf.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: variable list ends early")
        parts = buf[pos:end].decode("latin-1").split()
        pos = end + 1
        if len(parts) < 3 or parts[0] != str(i):
            raise RawError(f"{path}: bad variable line {i}: '{' '.join(parts)}'")
        names.append(parts[1])
        kinds.append(parts[2])

    end = buf.find(b"\n", pos)
    mode = buf[pos:end if end >= 0 else len(buf)].decode("latin-1").strip()
    if mode not in ("Binary:", "Values:"):
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', found '{mode}'")
    return fields, names, kinds, (end + 1 if end >= 0 else len(buf)), mode


def _ascii_values(text: str, nvars: int, npoints: int, cplx: bool, path: str) -> np.ndarray:
    """Values of an ascii plot: an index, then nvars numbers a point."""
    if text and not text.rstrip(" \t").endswith("\n"):
        raise RawError(f"{path}: ascii data end inside a line (truncated)")
    tokens = text.split()
    per = nvars + 1
    if len(tokens) < per * npoints:
        raise RawError(f"{path}: {len(tokens) // per} of {npoints} points (truncated)")
    if len(tokens) > per * npoints:
        raise RawError(f"{path}: more data than the {npoints} points declared")
    table = np.array(tokens, dtype=object).reshape(npoints, per)
    try:
        index = table[:, 0].astype(int)
        if cplx:
            pairs = [v.split(",") for v in table[:, 1:].ravel()]
            if any(len(p) != 2 for p in pairs):
                raise ValueError
            re_im = np.array(pairs, dtype=float)
            values = (re_im[:, 0] + 1j * re_im[:, 1]).reshape(npoints, nvars)
        else:
            values = table[:, 1:].astype(float)
    except ValueError:
        raise RawError(f"{path}: unreadable number in ascii data") from None
    if not np.array_equal(index, np.arange(npoints)):
        raise RawError(f"{path}: ascii point indices out of order")
    return values


def read_plots(path) -> list[Raw]:
    """Every plot of a raw file, in file order."""
    path = str(path)
    p = Path(path)
    if not p.is_file():
        raise RawError(f"{path}: no such file")
    buf = p.read_bytes()
    if not buf.strip():
        raise RawError(f"{path}: empty file")
    plots, pos = [], 0
    while pos < len(buf):
        fields, names, kinds, pos, mode = _header(buf, pos, path)
        nvars, npoints = fields["nvars"], fields["npoints"]
        flags = fields["flags"].lower().split()
        if "complex" in flags:
            cplx = True
        elif "real" in flags:
            cplx = False
        else:
            raise RawError(f"{path}: flags '{fields['flags']}' are neither real nor complex")
        if npoints < 1:
            raise RawError(f"{path}: zero points declared (run did not finish?)")
        # binary: little-endian float64; complex as (re, im) pairs
        if mode == "Binary:":
            width = 2 if cplx else 1
            nbytes = npoints * nvars * width * _FLOAT.itemsize
            if len(buf) - pos < nbytes:
                have = (len(buf) - pos) // (nvars * width * _FLOAT.itemsize)
                raise RawError(f"{path}: {have} of {npoints} points, {len(buf) - pos} of "
                               f"{nbytes} bytes (truncated)")
            flat = np.frombuffer(buf, dtype=_FLOAT, count=npoints * nvars * width, offset=pos)
            if cplx:
                flat = flat[0::2] + 1j * flat[1::2]
            values = flat.reshape(npoints, nvars).copy()
            pos += nbytes
        else:
            nxt = buf.find(b"\nTitle:", pos)
            end = len(buf) if nxt < 0 else nxt + 1
            values = _ascii_values(buf[pos:end].decode("latin-1"), nvars, npoints, cplx, path)
            pos = end
        # next plot, or stray bytes
        while pos < len(buf) and buf[pos] in b" \t\r\n":
            pos += 1
        if pos < len(buf) and not buf.startswith(b"Title:", pos):
            raise RawError(f"{path}: {len(buf) - pos} bytes after the {npoints} points declared "
                           "(header not updated: run killed?)")
        plots.append(Raw(path, fields.get("title", ""), fields["plotname"], fields["flags"],
                         names, kinds, values))
    return plots


def read_raw(path, stop=None, names=None, plot=None) -> Raw:
    """One plot of a raw file, checked; RawError on any fault.

    plot:  index into the plots; by default the last transient (else last) plot.
    stop:  the last time may fall short by 0.1 % at most ('timestep too small' leaves
           a well-formed file that ends early).
    names: vectors that must be present (`write` drops an unknown one with a warning).
    """
    plots = read_plots(path)
    if plot is None:
        tran = [r for r in plots if r.kinds[0] == "time"]
        raw = tran[-1] if tran else plots[-1]
    else:
        try:
            raw = plots[plot]
        except IndexError:
            raise RawError(f"{path}: no plot {plot} (file has {len(plots)})") from None
    # checks
    bad = ~np.isfinite(raw.data)
    if bad.any():
        cols = sorted({raw.names[c] for c in np.nonzero(bad)[1]})
        raise RawError(f"{path}: NaN or inf in {', '.join(cols)}")
    if raw.kinds[0] == "time":
        t = raw.time
        if np.any(np.diff(t) <= 0):
            k = int(np.argmax(np.diff(t) <= 0))
            raise RawError(f"{path}: time not strictly increasing at point {k + 1} ({t[k + 1]:.6g} s)")
    if stop is not None:
        t = raw.time
        if t[-1] < stop - 1e-3 * stop:
            raise RawError(f"{path}: last time {t[-1]:.6g} s is short of stop {stop:.6g} s")
    for n in names or ():
        if not raw.has(n):
            raise RawError(f"{path}: no vector '{n}' (have: {', '.join(raw.names)})")
    return raw


def write_raw(path, names, columns, kinds=None, title="meas", plotname="Transient Analysis",
              ascii=False) -> None:
    """Write a real plot in ngspice's raw format (test inputs)."""
    data = np.column_stack([np.asarray(c, dtype=float) for c in columns])
    kinds = kinds or ["time"] + ["voltage"] * (len(names) - 1)
    head = [f"Title: {title}", "Date: -", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kinds))]
    with open(path, "wb") as fh:
        if ascii:
            head.append("Values:")
            fh.write(("\n".join(head) + "\n").encode())
            for k, row in enumerate(data):
                lines = [f" {k}\t{row[0]:.15e}"] + [f"\t{v:.15e}" for v in row[1:]]
                fh.write(("\n".join(lines) + "\n\n").encode())
        else:
            head.append("Binary:")
            fh.write(("\n".join(head) + "\n").encode())
            fh.write(data.astype("<f8").tobytes())
