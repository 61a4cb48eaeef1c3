#!/usr/bin/env python3
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import pimismatch

LIMITS = ROOT / "signoff" / "pi.limits.toml"
ROW = "pi_inl_mismatch"


def limit(path=LIMITS, name=ROW):
    with open(path, "rb") as file:
        rows = [spec for spec in tomllib.load(file).get("spec", []) if spec.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path} holds no single row {name} with a maximum")
    return float(rows[0]["max"])


def commit(root=ROOT):
    """The tree's commit, refused while the interpolator's sources differ from it."""
    changed = subprocess.run(["git", "status", "--porcelain", "--", *pimismatch.SOURCES], cwd=root,
                             capture_output=True, text=True, check=True).stdout
    if changed.strip():
        raise ValueError(f"the interpolator's sources are not committed:\n{changed}")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True, check=True).stdout.strip()


def main(folder, count, output, command, revision):
    curves, misses = pimismatch.seed_curves(folder)
    for name, reason in misses:
        print(f"miss {name}: {reason}")
    if misses or len(curves) != count:
        raise ValueError(f"{len(curves)} of {count} samples read under {folder}, so {output} is not written")

    maximum = limit()
    over = []
    for seed, curve in curves.items():
        inl = float(max(abs(curve)))
        print(f"seed_{seed}_inl_deg = {inl:.3f}")
        if inl > maximum:
            over.append(seed)
    pair = pimismatch.widest_pair(curves)
    pimismatch.write(output, curves, pair, pimismatch.source_hash(), revision, command, folder)
    print(f"samples = {len(curves)}")
    print(f"seeds_over_limit = {len(over)}")
    for seed in over:
        print(f"seed_over_limit = {seed}")
    print(f"data_seed = {pair.data_seed}")
    print(f"edge_seed = {pair.edge_seed}")
    print(f"difference_pp_deg = {pair.difference_pp_deg:.3f}")
    print(f"written = {output}")
    return 1 if over else 0


if __name__ == "__main__":
    if len(sys.argv) != 4 or not sys.argv[2].isdigit():
        print("usage: pi_mismatch.py SIGNOFF_OUT_FOLDER SAMPLES OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        line = "python3 benches/pi_mismatch.py " + " ".join(sys.argv[1:]) + " (make pi-seeds)"
        sys.exit(main(Path(sys.argv[1]), int(sys.argv[2]), Path(sys.argv[3]), line, commit()))
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"pi mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)
