import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "logic" / "bench" / "logic_bench"
CASE = ROOT / "tests" / "cases" / "params_ss_hot_17a7551.txt"


def test_every_retrain_walks_to_its_start_code_on_the_ss_hot_model(tmp_path):
    # a walk of exactly 64 codes once turned back and forth at this corner's first retrain
    assert BENCH.is_file(), "build the logic bench first (make build)"
    result = subprocess.run([str(BENCH), str(CASE), "train", "retrains"], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-400:]
    lines = result.stdout.splitlines()
    retrains = [line for line in lines if line.startswith("retrain ")]
    assert len(retrains) == 10
    assert all(" run " in line and "code_faults=0" in line for line in retrains), "\n".join(retrains)
    assert re.search(r"^case retrains\s+pass retrains=10", result.stdout, re.M)
