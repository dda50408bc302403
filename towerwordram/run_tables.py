# ----------------------------------------------------------------------
# run_tables.py  Result tables of the crossed-corner and power-up runs
# ----------------------------------------------------------------------
"""Writes doc/crossings.md or doc/powerup.md from the folders that
`make crossings` or `make powerup` leave: one signoff sim run per corner
and bench group, each with spec/table.md, a commit file and a time file.
The verdicts are signoff's own; this only lays them out by corner.
"""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

NO_VALUE = "no value"


class TableError(Exception):
    """A run folder can't be read."""


@dataclass
class Cell:
    value: str
    unit: str
    status: str

    @property
    def met(self):
        return self.status.startswith("met")

    def text(self):
        if not self.value:
            return NO_VALUE
        return self.value if self.met else f"{self.value} (missed)"


def read_table(path):
    """Rows of one signoff table.md, by their 'about' text."""
    if not path.is_file():
        raise TableError(f"{path}: no table")
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: a row without eight columns: {line}")
        about, limit, worst, unit, _where, _least, _greatest, status = cells
        rows[about] = (limit, Cell(worst, unit, status))
    return rows


def read_note(path, default="not recorded"):
    if not path.is_file():
        return default
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    return lines[-1] if lines else default


def cpu_seconds(path):
    words = read_note(path, "").split()
    try:
        return f"{float(words[0]) + float(words[1]):.0f}"
    except (IndexError, ValueError):
        return "not recorded"


# ---------------------------------------------------------------- layout
def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(corners):
    rows = []
    for corner in corners:
        passives = "/".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]), passives])
    return markdown_table(["Corner", "MOS", "VDD (V)", "Temperature (C)", "Resistors/capacitors/bipolars"], rows)


def run_folder(runs, corner, group):
    return runs / corner / group if group else runs / corner


def group_section(number, title, group, corners, specs, runs):
    """One results table: a line for each corner, a column for each row."""
    header = ["Corner"] + [f"{spec['name']} ({spec['unit']})" if "unit" in spec else spec["name"] for spec in specs] + ["Commit"]
    rows, misses = [], []
    for corner in corners:
        folder = run_folder(runs, corner, group)
        try:
            table = read_table(folder / "spec" / "table.md")
        except TableError:
            table = {}
        cells = []
        for spec in specs:
            cell = table[spec["about"]][1] if spec["about"] in table else Cell("", "", "not run")
            cells.append(cell.text())
            if not cell.met:
                misses.append((corner, spec["name"], cell))
        rows.append([corner] + cells + [read_note(folder / "commit")])
    text = [f"### {number} {title}", "", "The table below gives each row's figure at each corner.", "", markdown_table(header, rows), ""]
    return "\n".join(text), misses


def time_table(groups, corners, runs):
    header = ["Corner"] + [f"{group or 'all'} (s)" for group in groups]
    rows = [[corner] + [cpu_seconds(run_folder(runs, corner, group) / "time") for group in groups] for corner in corners]
    return markdown_table(header, rows)


def row_table(specs):
    rows = []
    for spec in specs:
        limit = " and ".join(f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec)
        rows.append([spec["name"], spec["about"], f"{limit} {spec.get('unit', '')}".strip()])
    return markdown_table(["Row", "Meaning", "Limit"], rows)


def miss_list(misses):
    if not misses:
        return "Every row was met at every corner."
    grouped = {}
    for corner, name, cell in misses:
        grouped.setdefault((corner, cell.status), []).append(name)
    lines = ["The runs below missed a row or gave no value.", ""]
    lines += [f"- {corner}, {', '.join(names)}: {status}" for (corner, status), names in grouped.items()]
    return "\n".join(lines)


# ---------------------------------------------------------------- documents
# Each group: its run folder, title, benches and, where it runs at some of
# the corners only, those corners.
RESTART_CORNERS = ("sf_cold_low", "sf_hot_low", "fs_cold_low", "fs_hot_low")

GROUPS = {
    "crossings": [
        ("blocks", "Read path (read_path_tt)", ("read_path_tt",), None),
        ("blocks", "Wake-up (wake_tt)", ("wake_tt",), None),
        ("blocks", "Cell (snm, nominal)", ("snm",), None),
        ("blocks", "Sense path (sense, nominal)", ("sense",), None),
        ("control", "Control blocks (control_tt)", ("control_tt",), None),
        ("restart", "Restarted reads into inverse data, whole macro (access)", ("access",), RESTART_CORNERS),
    ],
    "powerup": [
        (None, "Header and sequencer", ("powerup",), None),
    ],
}

INTRODUCTION = {
    "crossings": (
        "# Towerwordram block benches at crossed corners",
        "Each block's shortest bench runs once at the corners that the specification's ranges allow beyond the "
        "sign-off corners, outside CI (`make crossings`). The cell and sense benches run nominal, without mismatch. "
        "Resistors, capacitors and bipolars run against the MOS corner. The access bench of the whole macro, whose "
        "restarts read into inverse data in the same section, runs at sf and fs at 1.08 V and both temperature ends, "
        "where the PMOS precharge is weakest against the NMOS control chain.",
    ),
    "powerup": (
        "# Towerwordram power-up",
        "The header and the wake-up sequencer are simulated while VDD ramps from 0 V with SLEEP high, once in 20 ns "
        "and once in 2 us, with CLK running at 200 MHz (`make powerup`). VDDP must stay off, READY low and HOLD "
        "high, and the supply current after the ramp must be leakage only. Each figure is the worse of the two ramps.",
    ),
}


def load_config(path):
    """The configuration with the corners and rows of its included files, relative to the project root."""
    config = tomllib.loads(Path(path).read_text())
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = load_config(name)
        for key in ("corner", "spec"):
            config[key] = other.get(key, []) + config.get(key, [])
    return config


def load_configs(paths):
    """Corners and rows of one or more configurations; a corner that two share is listed once."""
    corners, specs = {}, []
    for path in [paths] if isinstance(paths, (str, Path)) else paths:
        config = load_config(path)
        for corner in config.get("corner", []):
            corners.setdefault(corner["name"], corner)
        specs += config.get("spec", [])
    return {"corner": list(corners.values()), "spec": specs}


def write_document(kind, config_paths, runs, output, corners_wanted=None):
    config = load_configs(config_paths)
    corners = [corner for corner in config.get("corner", []) if not corners_wanted or corner["name"] in corners_wanted]
    if corners_wanted:
        missing = set(corners_wanted) - {corner["name"] for corner in corners}
        if missing:
            raise TableError(f"corners not in the configuration: {', '.join(sorted(missing))}")
    names = [corner["name"] for corner in corners]
    title, opening = INTRODUCTION[kind]
    parts = [
        f"<!-- Generated by python3 -m towerwordram.run_tables {kind} from the runs of make {kind}. Do not edit. -->",
        "",
        title,
        "",
        opening,
        "",
        "## 1. Corners",
        "",
        "The runs use the corners below.",
        "",
        corner_table(corners),
        "",
        "## 2. Rows",
        "",
        "Each run is judged by signoff sim against the rows below, which belong to this configuration alone.",
        "",
    ]
    named = {bench for group in GROUPS[kind] for bench in group[2]}
    all_specs = [spec for spec in config.get("spec", []) if spec["figure"].split(".")[0] in named]
    parts += [row_table(all_specs), "", "## 3. Results", "",
              "A figure marked missed failed its row, and no value means that the run failed or was not made.", ""]
    misses = []
    for index, (group, label, benches, group_corners) in enumerate(GROUPS[kind], start=1):
        specs = [spec for spec in all_specs if spec["figure"].split(".")[0] in benches]
        run_corners = [name for name in names if group_corners is None or name in group_corners]
        text, group_misses = group_section(f"3.{index}", label, group, run_corners, specs, Path(runs))
        parts.append(text)
        misses += group_misses
    groups = list(dict.fromkeys(group for group, _label, _benches, _corners in GROUPS[kind]))
    parts += ["## 4. CPU time", "", "Each signoff run took the CPU time below, ngspice included.", "",
              time_table(groups, names, Path(runs)), "", "## 5. Misses", "", miss_list(misses), ""]
    Path(output).write_text("\n".join(parts))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(GROUPS))
    parser.add_argument("config", nargs="+", help="one or more configurations, whose rows add up")
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--corners", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        write_document(arguments.kind, arguments.config, arguments.runs, arguments.output, arguments.corners)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"run_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
