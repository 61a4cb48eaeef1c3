import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
LIMITS = ROOT / "signoff" / "lane.limits.toml"

# kit corner names for each of the locked corners' keys
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
SKEW = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SpiceError(f"PDK_ROOT does not hold {MODELS}")
    return root


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name):
    """The model header for a corner, as signoff writes it for a command bench."""
    corner = corners()[corner_name]
    models = Path(pdk_root(), MODELS)
    process = corner["process"]
    lines = [
        f"* {corner_name}",
        f".lib {models}/cornerMOSlv.lib {MOS[process]}",
        f".lib {models}/cornerMOShv.lib {MOS[process]}",
        f".lib {models}/cornerRES.lib res_{SKEW[corner.get('res')]}",
        f".lib {models}/cornerCAP.lib cap_{SKEW[corner.get('cap')]}",
        f".lib {models}/cornerHBT.lib hbt_{SKEW[corner.get('hbt')]}",
        f".lib {models}/cornerDIO.lib {DIODE[process]}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(pdk_root(), OSDI)
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "".join(f"osdi '{osdi / name}'\n" for name in names)


def run(deck_text, folder, name="deck", timeout=3600):
    """Run one ngspice deck in batch mode in its own folder and return its log.

    Raises SpiceError on a non-zero exit, a time-out or an error line, because a
    simulation that did not finish must never read as a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, env=env,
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


def main(argv):
    if len(argv) < 2 or argv[0] not in ("header", "run"):
        print("usage: python3 -m vicinal.spice header CORNER | run DECK [CORNER] [FOLDER]", file=sys.stderr)
        return 2
    if argv[0] == "header":
        sys.stdout.write(header(argv[1]))
        return 0
    deck = Path(argv[1])
    corner = argv[2] if len(argv) > 2 else "tt"
    folder = Path(argv[3]) if len(argv) > 3 else ROOT / "build" / "runs" / f"{deck.stem}.{corner}"
    lines = deck.read_text().replace("$ROOT", str(ROOT)).splitlines(keepends=True)
    # the title line stays first and the corner's header follows it
    body = lines[0] + header(corner) + "".join(lines[1:])
    try:
        sys.stdout.write(run(body, folder, deck.stem))
    except SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
