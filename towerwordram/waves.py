# ----------------------------------------------------------------------
# waves.py  Waveform table from ngspice wrdata, with measurements
# ----------------------------------------------------------------------
"""Reads the table that `wrdata` writes with wr_singlescale and wr_vecnames."""

import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file or a measurement on it can't give an answer."""


def run_folder():
    """Folder and supply of the bench run that a post script reads."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise WaveError(f"SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})") from None


def normalise(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


class Waves:
    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        if self.time.ndim != 1 or len(self.time) < 2:
            raise WaveError("fewer than two time points")
        if np.any(np.diff(self.time) < 0):
            raise WaveError("time does not increase")
        self.columns = {}
        for name, values in columns.items():
            values = np.asarray(values, dtype=float)
            if values.shape != self.time.shape:
                raise WaveError(f"{name}: {len(values)} values for {len(self.time)} times")
            if not np.all(np.isfinite(values)):
                raise WaveError(f"{name}: values that are not finite")
            self.columns[normalise(name)] = values

    @classmethod
    def load(cls, path, scale="time"):
        path = Path(path)
        if not path.is_file():
            raise WaveError(f"{path}: no waveform file")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(lines) < 3:
            raise WaveError(f"{path}: no data")
        header, rows = lines[0], lines[1:]
        width = len(header)
        try:
            table = np.array([[float(value) for value in row] for row in rows])
        except ValueError as error:
            raise WaveError(f"{path}: a line that is not numbers ({error})") from None
        if table.ndim != 2 or table.shape[1] != width:
            raise WaveError(f"{path}: rows do not have {width} columns")
        if scale and normalise(header[0]) != scale:
            raise WaveError(f"{path}: the first column is {header[0]}, not {scale}")
        return cls(table[:, 0], {name: table[:, index] for index, name in enumerate(header) if index})

    # ------------------------------------------------------------ access
    def column(self, name):
        key = normalise(name)
        if key not in self.columns:
            raise WaveError(f"no column {name} (have {', '.join(sorted(self.columns))})")
        return self.columns[key]

    def check_range(self, *times):
        for time in times:
            if time < self.time[0] or time > self.time[-1]:
                raise WaveError(f"time {time:.4g} s outside {self.time[0]:.4g} to {self.time[-1]:.4g} s")

    def at(self, name, time):
        self.check_range(time)
        return float(np.interp(time, self.time, self.column(name)))

    def crossings(self, name, level, start, stop, direction=0):
        """Times where the wave crosses level in [start, stop]; +1 rising, -1 falling."""
        self.check_range(start, stop)
        values = self.column(name) - level
        first = max(int(np.searchsorted(self.time, start)) - 1, 0)
        last = min(int(np.searchsorted(self.time, stop, side="right")), len(self.time) - 1)
        positive = values > 0
        times = []
        for k in range(first, last):
            if positive[k] == positive[k + 1]:
                continue
            rising = bool(positive[k + 1])
            if direction and (1 if rising else -1) != direction:
                continue
            fraction = values[k] / (values[k] - values[k + 1])
            crossing = self.time[k] + fraction * (self.time[k + 1] - self.time[k])
            if start <= crossing <= stop:
                times.append(float(crossing))
        return times

    def integral(self, values, start, stop):
        self.check_range(start, stop)
        if stop <= start:
            raise WaveError("an empty window")
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        samples = np.interp(times, self.time, values)
        return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2)

    def average(self, name, start, stop):
        return self.integral(self.column(name), start, stop) / (stop - start)
