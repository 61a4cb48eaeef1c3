#!/usr/bin/env python3
import json
import sys
from pathlib import Path


def main(folder):
    reports = sorted(Path(folder).glob("*/report.json"))
    if not reports:
        print(f"no signoff report under {folder}", file=sys.stderr)
        return 1
    for path in reports:
        report = json.loads(path.read_text())
        print(f"{report['name']}: verdict {report['verdict']}")
        for name, check in report["checks"].items():
            print(f"  {name:10s} {check.get('seconds', 0):8.1f} s  {check['status']}")
        runs = sorted(Path(path.parent).glob("spec/*/*/command.log")) + sorted(Path(path.parent).glob("spec/*/*/*.log"))
        seen = set()
        for log in runs:
            bench, corner = log.parent.parent.name, log.parent.name
            if (bench, corner) in seen:
                continue
            seen.add((bench, corner))
            for line in log.read_text(errors="replace").splitlines():
                if line.startswith("run_minutes = "):
                    print(f"  bench {bench} at {corner}: {line.split('=')[1].strip()} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
