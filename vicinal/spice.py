import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
WORKERS = 4
# scheduling priority of every ngspice run of this process: the benches off the CI's critical
# path raise it, so that the lane runs get the cores first
NICENESS = 0
# folder in which the runs asked to share keep their outputs, under the hash of their deck, so
# that a second bench of the same run that simulates the same deck (the lane and model benches
# characterise each corner alike) waits for the first and takes its files instead of running it
SHARED = None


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


def run(deck_text, folder, name="deck", timeout=3600, share=False):
    """Run one deck as run_deck does, or with share and a SHARED folder, take the outputs of
    the same deck text run earlier in this sign-off run, waiting while another bench runs it.

    A run that failed is kept as failed, with its log, and raises the same error again.
    ngspice runs one thread and its result follows the deck text alone, so a deck's outputs do
    not depend on which bench ran it.
    """
    if not share or SHARED is None:
        return run_deck(deck_text, folder, name, timeout)
    folder = Path(folder)
    # comment lines (the title, and the line naming the bench atop signoff's netlist) do not
    # change a run, and would keep two benches from sharing it
    lines = [line for line in deck_text.splitlines() if not line.lstrip().startswith("*")]
    key = hashlib.sha256("\n".join([name] + lines).encode()).hexdigest()[:24]
    store = Path(SHARED) / key
    Path(SHARED).mkdir(parents=True, exist_ok=True)
    with open(Path(SHARED) / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "done").exists() or (store / "failed").exists():
            folder.mkdir(parents=True, exist_ok=True)
            for kept in store.iterdir():
                if kept.name not in ("done", "failed"):
                    shutil.copyfile(kept, folder / kept.name)
            (folder / f"{name}.sp").write_text(deck_text)
            if (store / "failed").exists():
                raise SpiceError((store / "failed").read_text().strip())
            return (folder / f"{name}.log").read_text()
        before = {path.name: path.stat().st_mtime_ns for path in folder.iterdir()} if folder.exists() else {}
        try:
            log = run_deck(deck_text, folder, name, timeout)
        except SpiceError as error:
            keep(folder, store, before, name)
            (store / "failed").write_text(f"{error}\n")
            raise
        keep(folder, store, before, name)
        (store / "done").write_text(key + "\n")
        return log


def keep(folder, store, before, name):
    """Copy the files that a run wrote into its folder to the store, as copies and not hard
    links, so that a later run writing the same name in its folder cannot change a kept file."""
    store.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        written = path.name not in before or before[path.name] != path.stat().st_mtime_ns
        if path.is_file() and written and path.name not in (".spiceinit", f"{name}.sp"):
            shutil.copyfile(path, store / path.name)


def run_deck(deck_text, folder, name="deck", timeout=3600):
    """Run one ngspice deck in batch mode in its own folder and return its log.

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
