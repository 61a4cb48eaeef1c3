#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import modelbench, sweeps


def main(params_path, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    modelbench.run_logic(Path(params_path).resolve(), ["prbs31_long"], folder)
    passed, figures = sweeps.long_run((folder / "logic.log").read_text())
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"prbs31_long_pass = {int(passed)}")
    return 0 if passed else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: prbs31_long.py PARAMETER_FILE FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"prbs31 long run failed: {error}", file=sys.stderr)
        sys.exit(1)
