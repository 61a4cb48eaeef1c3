#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import sweeps

LIMITS = ROOT / "signoff" / "lane.limits.toml"
ROW = "sampler_offset"


def row(path=LIMITS, name=ROW):
    with open(path, "rb") as file:
        rows = [spec for spec in tomllib.load(file).get("spec", []) if spec.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{path} holds {len(rows)} rows named {name}")
    return rows[0]


def main(folder, count):
    limit = row()
    if limit.get("statistic") != "3sigma" or "max" not in limit:
        raise ValueError(f"row {ROW} is no longer a 3sigma maximum, so this summary does not apply")
    samples, misses = sweeps.sampler_samples(folder)
    if len(samples) + len(misses) != count:
        raise ValueError(f"{len(samples) + len(misses)} sample folders under {folder}, not {count}")
    for sample in samples:
        print(f"seed_{sample.seed}_offset_mv = {sample.offset_mv:.3f}")
    for name, reason in misses:
        print(f"miss {name}: {reason}")
    print(f"samples = {len(samples)}")
    print(f"misses = {len(misses)}")

    # signoff numbers its seeds from 1, so the row's own draw is the first of these
    own = [sample for sample in samples if sample.seed <= limit["samples"]]
    groups = [("all", samples)]
    if len(own) == limit["samples"]:
        groups.insert(0, ("row", own))
    elif not misses:
        raise ValueError(f"{len(own)} of the row's {limit['samples']} seeds are among the samples")
    for name, group in groups:
        result = sweeps.spread([sample.offset_mv for sample in group])
        print(f"{name}_seeds = {','.join(str(sample.seed) for sample in group)}")
        print(f"{name}_mean_mv = {result.mean:.3f}")
        print(f"{name}_sigma_mv = {result.sigma:.3f}")
        print(f"{name}_3sigma_mv = {3 * result.sigma:.3f}")
        print(f"{name}_statistic_mv = {result.three_sigma:.3f}")
    over = result.three_sigma > limit["max"]
    print(f"limit_mv = {limit['max']}")
    print(f"within_limit = {int(not over)}")
    return 1 if misses or over else 0


if __name__ == "__main__":
    if len(sys.argv) != 3 or not sys.argv[2].isdigit():
        print("usage: sampler_seeds.py SIGNOFF_OUT_FOLDER SAMPLES", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], int(sys.argv[2])))
    except (OSError, ValueError, KeyError) as error:
        print(f"sampler seeds failed: {error}", file=sys.stderr)
        sys.exit(1)
