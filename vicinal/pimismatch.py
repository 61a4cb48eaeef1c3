import hashlib
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from vicinal import sweeps

ROOT = Path(__file__).resolve().parent.parent
FILE = ROOT / "model" / "pi_mismatch_tt.csv"
SOURCES = ("ip/pi.sp", "layout/pi.py")
CODES = 128
EDGE_OFFSET = 32
COLUMNS = "code,mean_inl_deg,data_inl_deg,edge_inl_deg"
RERUN = "rerun make pi-seeds"
CODE_LINE = re.compile(r"^code\s+(\d+)\s+phase\s+(\S+)\s+inl\s+(\S+)\s+step\s+(\S+)\s*$", re.MULTILINE)


class Pair(NamedTuple):
    data_seed: int
    edge_seed: int
    difference_pp_deg: float


class Mismatch(NamedTuple):
    data_seed: int
    edge_seed: int
    data_deviation_deg: np.ndarray
    edge_deviation_deg: np.ndarray


def source_hash(root=ROOT):
    """SHA-256 over the interpolator's schematic and layout generator, each with its path."""
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0" + (Path(root) / name).read_bytes() + b"\0")
    return digest.hexdigest()


def log_curve(log):
    """The INL of each code 0 to 127 that bench pi printed, in degrees."""
    found = {}
    for code, _, inl, _ in CODE_LINE.findall(log):
        code = int(code)
        if code in found:
            raise ValueError(f"code {code} is printed twice")
        value = float(inl)
        if not np.isfinite(value):
            raise ValueError(f"code {code} has an INL that is not finite")
        found[code] = value
    if sorted(found) != list(range(CODES)):
        raise ValueError(f"the log holds {len(found)} of the {CODES} codes")
    return np.array([found[code] for code in range(CODES)])


def seed_curves(folder):
    """The INL curve of every mismatch sample of bench pi under a signoff output folder, by seed,
    and, for each sample that could not be read, its folder and the reason."""
    runs = sorted(Path(folder).glob("spec/pi/*_sample_*"))
    if not runs:
        raise FileNotFoundError(f"no pi samples under {folder}")
    curves, misses = {}, []
    for run in runs:
        try:
            seed = sweeps.deck_seed((run / "header.spice").read_text())
            if seed in curves:
                raise ValueError(f"seed {seed} is drawn twice")
            curves[seed] = log_curve((run / "command.log").read_text())
        except (OSError, ValueError) as error:
            misses.append((run.name, str(error)))
    return dict(sorted(curves.items())), misses


def difference_pp(data, edge, offset=EDGE_OFFSET):
    """Peak-to-peak of INL_d(c) - INL_e(c + 32) over every data code, in degrees."""
    data, edge = np.asarray(data, dtype=float), np.asarray(edge, dtype=float)
    return float(np.ptp(data - np.roll(edge, -offset)))


def widest_pair(curves):
    """The ordered pair of two different seeds, data and edge, with the widest data-minus-edge
    difference; the lower seeds win a tie."""
    if len(curves) < 2:
        raise ValueError("the pair needs at least two seeds")
    best = None
    for data_seed in sorted(curves):
        for edge_seed in sorted(curves):
            if data_seed == edge_seed:
                continue
            width = difference_pp(curves[data_seed], curves[edge_seed])
            if best is None or width > best.difference_pp_deg:
                best = Pair(data_seed, edge_seed, width)
    return best


def write(path, curves, pair, source, commit, command, folder):
    """The generated file: its origin in comment lines, then the seeds' mean curve and the pair's
    two curves, one row a code."""
    mean = np.mean([curves[seed] for seed in sorted(curves)], axis=0)
    lines = [
        "# generated, do not edit: the widest data-minus-edge pair of bench pi's mismatch samples",
        f"# generator: {command}",
        f"# run: {folder} (signoff sim of bench pi at tt, extracted) on commit {commit}",
        f"# interpolator: {source}",
        f"# seeds: {' '.join(str(seed) for seed in sorted(curves))}",
        f"# data_seed: {pair.data_seed}",
        f"# edge_seed: {pair.edge_seed}",
        f"# difference_pp_deg: {pair.difference_pp_deg:.3f}",
        COLUMNS,
    ]
    for code in range(CODES):
        lines.append(f"{code},{mean[code]:.4f},{curves[pair.data_seed][code]:.4f},{curves[pair.edge_seed][code]:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def load(path=FILE, root=ROOT):
    """The pair's deviations from the seeds' mean curve, checked against the interpolator's sources.

    A missing or garbled file, or one made from other sources, raises with the way to remake it.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FileNotFoundError(f"{path} cannot be read ({error}); {RERUN}") from error
    header, rows = {}, []
    for line in text.splitlines():
        if line.startswith("# ") and ": " in line:
            key, value = line[2:].split(": ", 1)
            header[key] = value
        elif line and not line.startswith("#"):
            rows.append(line)
    try:
        for key in ("interpolator", "data_seed", "edge_seed"):
            if key not in header:
                raise ValueError(f"it names no {key}")
        if header["interpolator"] != source_hash(root):
            raise ValueError("it was made from another ip/pi.sp or layout/pi.py")
        data_seed, edge_seed = int(header["data_seed"]), int(header["edge_seed"])
        if data_seed == edge_seed:
            raise ValueError("its data and edge curves are one seed's")
        if not rows or rows[0] != COLUMNS or len(rows) != CODES + 1:
            raise ValueError(f"it needs the columns {COLUMNS} and {CODES} rows")
        table = np.array([[float(value) for value in row.split(",")] for row in rows[1:]])
        if table.shape != (CODES, 4) or not np.all(np.isfinite(table)):
            raise ValueError("a row is short, long or not finite")
        if not np.array_equal(table[:, 0], np.arange(CODES)):
            raise ValueError(f"its codes are not 0 to {CODES - 1} in order")
    except ValueError as error:
        raise ValueError(f"{path}: {error}; {RERUN}") from error
    mean = table[:, 1]
    return Mismatch(data_seed, edge_seed, table[:, 2] - mean, table[:, 3] - mean)
