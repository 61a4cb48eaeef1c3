import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
WORKERS = 4
# scheduling priority of every ngspice run of this process: the benches off the CI's critical
# path raise it, so that the lane runs get the cores first
NICENESS = 0


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, OSDI).is_dir():
        raise SpiceError(f"PDK_ROOT does not hold {OSDI}")
    return root


def spiceinit():
    osdi = Path(pdk_root(), OSDI)
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "".join(f"osdi '{osdi / name}'\n" for name in names)


def run(deck_text, folder, name="deck", timeout=None):
    """Run one deck in its own folder, as run_deck does. Benches share no runs: each bench
    simulates every deck it reads in its own folder."""
    return run_deck(deck_text, folder, name, timeout)


def run_deck(deck_text, folder, name="deck", timeout=None):
    """Run one ngspice deck in batch mode in its own folder and return its log.

    By default a run has no time-out of its own: the bench's time-out in the sign-off's
    configuration guards the whole bench and scales with its patience.

    Raises SpiceError on a non-zero exit, a time-out or an error line, because a
    simulation that did not finish must never read as a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # under signoff its own start-up file is found through SPICE_USERINIT_DIR, and a second
    # copy beside the deck would load every osdi model twice
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["nice", "-n", str(NICENESS), "ngspice", "-b", deck.name] if NICENESS else ["ngspice", "-b", deck.name],
            cwd=folder, env=env,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck}: ngspice timed out after {timeout} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        if re.search(r"^\s*(error|fatal)\b|doAnalyses: TRAN:|timestep too small|singular matrix", line, re.I):
            raise SpiceError(f"{deck}: {line.strip()} (see {log})")
    return result.stdout


def run_all(jobs, workers=WORKERS):
    """Call each job (a function of no arguments) with at most workers at once, results in order.

    Every job runs to its end before the first failure is raised, so no ngspice process is left
    behind.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
    results = []
    for future in futures:
        results.append(future.result())
    return results


def measures(log):
    """The 'name = number' lines of an ngspice log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found
