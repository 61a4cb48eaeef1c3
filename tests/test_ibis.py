import importlib.util
import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
IBS = ROOT / "model" / "vicinal_rx.ibs"

spec = importlib.util.spec_from_file_location("ibis_bench", ROOT / "benches" / "ibis.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

sys.path.insert(0, str(ROOT / "model"))
try:
    import vicinal_ibis
    import vicinal_rx
finally:
    sys.path.pop(0)

# stand-ins for the pad circuit and the ctle: a termination leg to vtt, a leak to vss and a
# capacitor on the pin, with bias paths that keep every net at a defined voltage
STAND_IN = """
.subckt rx_term pad_p pad_n out_p out_n vtt vcc vss
rt_p pad_p vtt {termination}
rt_n pad_n vtt {termination}
rg_p pad_p vss 10k
cp_p pad_p vss {capacitance}
rw_p pad_p out_p 1
rw_n pad_n out_n 1
.ends rx_term
.subckt ctle in_p in_n out_p out_n b0 b1 b2 ib vcc vdd vss
rib ib vss 10k
rl_p vcc out_p 1k
rl_n vcc out_n 1k
.ends ctle
"""

# corner, vcc, temperature, termination, pin capacitance
STAND_IN_CORNERS = (("tt", 2.5, 27.0, 50.0, 1e-12), ("ss_hot", 2.375, 105.0, 55.0, 1.2e-12),
                    ("ff_cold", 2.625, -40.0, 45.0, 0.8e-12))


def open_voltage(vcc, termination, leak=10e3):
    return vcc * leak / (leak + termination)


# bench: rail split and c_comp on known answers

def synthetic_sweep(volts, termination=50.0, leak=1e3, vtt=2.5, bias=5e-3):
    """ngspice's currents for a termination leg to vtt, a leak to vss and a bias current from vcc
    to vss that the pin does not move: vprobe_p's into the pin, each supply's into its + node."""
    to_vtt = (volts - vtt) / termination
    to_vss = volts / leak
    return {"v(pad_p)": volts, "i(vprobe_p)": to_vtt + to_vss, "i(vvtt)": to_vtt,
            "i(vvss)": to_vss + bias, "i(vvcc)": np.full_like(volts, -bias), "i(vvdd)": np.zeros_like(volts)}


def test_rail_split_puts_the_termination_on_its_rail():
    volts = np.arange(-3.0, 6.0, 0.005)
    volts_out, v0, pin, gnd, power, vdd_share = bench.rail_split(synthetic_sweep(volts))
    assert v0 == pytest.approx(2.5 * 1000 / 1050, abs=1e-9)
    for offset, sign in ((1.0, 1), (-1.0, -1)):
        assert np.interp(v0 + offset, volts_out, power) == pytest.approx(sign * 20e-3, rel=1e-6)
        assert np.interp(v0 + offset, volts_out, gnd) == pytest.approx(sign * 1e-3, rel=1e-6)
    assert np.allclose(pin, gnd + power + vdd_share, atol=1e-15)
    assert bench.slope(volts_out, pin, v0) == pytest.approx(1 / 50 + 1 / 1000, rel=1e-9)


def test_rail_split_refuses_a_pin_that_never_or_twice_changes_sign():
    volts = np.arange(-1.0, 1.0, 0.01)
    vectors = synthetic_sweep(volts, vtt=5.0)
    with pytest.raises(bench.BenchError):
        bench.rail_split({**vectors, "i(vprobe_p)": np.abs(vectors["i(vprobe_p)"]) + 1e-3})
    with pytest.raises(bench.BenchError):
        bench.rail_split({**vectors, "i(vprobe_p)": np.cos(8 * volts)})


def test_rail_split_refuses_missing_and_garbled_vectors():
    volts = np.arange(-1.0, 4.0, 0.01)
    vectors = synthetic_sweep(volts)
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.rail_split({key: value for key, value in vectors.items() if key != "i(vvtt)"})
    garbled = vectors["i(vvss)"].copy()
    garbled[40] = np.nan
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.rail_split({**vectors, "i(vvss)": garbled})
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.rail_split({**vectors, "i(vvss)": garbled[:-5]})
    folded = volts.copy()
    folded[100:110] = folded[100]
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.rail_split({**vectors, "v(pad_p)": folded})


def test_widen_moves_each_short_end_by_the_source_drop():
    volts = np.linspace(-1.0, 2.0, 301)
    pin = volts / 25.0
    low, high = bench.widen((-1.0, 2.0), volts, pin, (-2.0, 2.0))
    # a 25 ohm pin behind 50 ohm needs three times the shortfall at the source
    assert low == pytest.approx(-1.0 - 3.0 - bench.SWEEP_OVERSHOOT, abs=1e-6)
    assert high == 2.0
    low, high = bench.widen((-1.0, 2.0), volts, pin, (-1.0, 3.0))
    assert (low, high) == (-1.0, pytest.approx(2.0 + 3.0 + bench.SWEEP_OVERSHOOT, abs=1e-6))
    assert bench.widen((-1.0, 2.0), volts, pin, (-0.5, 1.5)) is None


def test_capacitance_of_a_capacitor_beside_a_resistor():
    frequency = 80e6 * 10 ** (np.arange(0, 57) / 20)
    admittance = 1 / 50 + 2j * np.pi * frequency * 1e-12
    assert bench.capacitance(frequency, admittance, bench.NYQUIST) == pytest.approx(1e-12, abs=1e-16)
    assert bench.capacitance(frequency, np.conj(admittance), bench.NYQUIST) == pytest.approx(-1e-12, abs=1e-16)
    assert bench.capacitance(frequency, np.full_like(admittance, 1 / 50), bench.NYQUIST) == 0
    with pytest.raises(bench.BenchError):
        bench.capacitance(frequency, admittance, 1e12)


def test_admittance_is_the_pin_current_over_the_pin_voltage():
    frequency = 80e6 * 10 ** (np.arange(0, 57) / 20)
    volts = 0.5 / (1 + 2j * np.pi * frequency * 25 * 1e-12)
    vectors = {"frequency": frequency, "v(pad_p)": volts, "i(vprobe_p)": volts * (1 / 50 + 2j * np.pi * frequency * 1e-12)}
    points, values = bench.admittance(vectors)
    assert bench.capacitance(points, values, bench.NYQUIST) == pytest.approx(1e-12, rel=1e-9)
    assert np.allclose(values.real, 1 / 50)
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.admittance({key: value for key, value in vectors.items() if key != "v(pad_p)"})
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.admittance({**vectors, "v(pad_p)": np.where(frequency > 1e9, np.inf, volts)})
    with pytest.raises(bench.BenchError, match="do not rise"):
        bench.admittance({**vectors, "frequency": frequency[::-1]})


def edge_wave(resistance, capacitance, step=1e-13, rise=20e-12):
    """A transmitter-like edge at the pin and the current into R parallel to C."""
    time = np.arange(0, 2e-9, step)
    volts = 2.25 + 0.5 * (1 + np.tanh((time - 0.6e-9) / (rise / 1.4))) / 2
    current = (volts - 2.5) / resistance + capacitance * np.gradient(volts, time)
    return time, volts, current


def test_edge_admittance_of_a_capacitor_and_a_resistor():
    time, volts, current = edge_wave(50.0, 1e-12)
    value = bench.edge_admittance(time, volts, current, bench.NYQUIST)
    assert value.imag / (2 * np.pi * bench.NYQUIST) == pytest.approx(1e-12, rel=5e-3)
    assert value.real == pytest.approx(1 / 50, rel=5e-3)

    time, volts, current = edge_wave(100.0, 0.0)
    value = bench.edge_admittance(time, volts, current, bench.NYQUIST)
    assert abs(value.imag) / (2 * np.pi * bench.NYQUIST) < 1e-15
    assert value.real == pytest.approx(1 / 100, rel=5e-3)

    # a current drawn the other way gives a negative capacitance, not the same one
    time, volts, current = edge_wave(50.0, 1e-12)
    value = bench.edge_admittance(time, volts, -current, bench.NYQUIST)
    assert value.imag / (2 * np.pi * bench.NYQUIST) == pytest.approx(-1e-12, rel=5e-3)


def test_edge_admittance_refuses_an_unsettled_or_garbled_edge():
    time, volts, current = edge_wave(50.0, 1e-12)
    with pytest.raises(bench.BenchError, match="settled"):
        bench.edge_admittance(time, volts, current, bench.NYQUIST, window=(0.58e-9, 1.2e-9))
    with pytest.raises(bench.BenchError, match="cover"):
        bench.edge_admittance(time[:5000], volts[:5000], current[:5000], bench.NYQUIST)
    garbled = current.copy()
    garbled[7000] = np.nan
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.edge_admittance(time, volts, garbled, bench.NYQUIST)
    with pytest.raises(bench.BenchError):
        bench.edge_admittance(time, volts, current[:-1], bench.NYQUIST)
    with pytest.raises(bench.BenchError, match="moves"):
        bench.edge_admittance(time, np.full_like(volts, 2.5), current, bench.NYQUIST)


def test_reversals_count_steps_against_the_direction():
    volts = np.linspace(0, 1, 11)
    current = volts.copy()
    current[5] = current[4] - 0.01
    assert bench.reversals(volts, current, True, 0, 1) == 1
    assert bench.reversals(volts, current, True, 0.5, 1) == 0
    assert bench.reversals(volts, volts, True, 0, 1) == 0
    assert bench.reversals(volts, -volts, False, 0, 1) == 0


# bench and generator on ngspice with the stand-ins

@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    folders = []
    for corner, vcc, temp, termination, capacitance in STAND_IN_CORNERS:
        folder = tmp_path_factory.mktemp(corner)
        cells = STAND_IN.format(termination=termination, capacitance=capacitance)
        figures = bench.measure(folder, f".temp {temp}\n", cells, corner, vcc, 1.2, temp,
                                f"signoff sim test.toml ibis --corner {corner}", "2026-01-02T03:04+00:00",
                                "0123456789ab")
        folders.append((folder, figures))
    return folders


def test_measure_gives_the_stand_in_back(stand_in_runs):
    folder, figures = stand_in_runs[0]
    assert figures["open_pin_v"] == pytest.approx(open_voltage(2.5, 50), abs=1e-6)
    assert figures["termination_ohm"] == pytest.approx(1 / (1 / 50 + 1 / 10e3), rel=1e-6)
    for code in bench.CODES:
        assert figures[f"c_comp_code{code}_ff"] == pytest.approx(1000, abs=0.5)
    assert figures["c_single_code4_ff"] == pytest.approx(1000, abs=0.5)
    assert figures["c_edge_code4_ff"] == pytest.approx(1000, rel=0.01)
    assert figures["pin_at_minus_1v_ma"] == pytest.approx(((-1 - 2.5) / 50 - 1 / 10e3) * 1e3, rel=1e-3)
    assert figures["vdd_share_ua"] < 1e-3
    assert figures["gnd_clamp_reversals"] == 0 and figures["power_clamp_reversals"] == 0

    run = vicinal_ibis.read_run(folder, "tt")
    v0 = run["open_pin_v"]
    assert np.interp(v0 + 1, run["volts"], run["power"]) == pytest.approx(20e-3, rel=1e-4)
    assert np.interp(v0 + 1, run["volts"], run["gnd"]) == pytest.approx(0.1e-3, rel=1e-3)
    assert np.interp(v0 - 1, run["volts"], run["power"]) == pytest.approx(-20e-3, rel=1e-4)
    assert run["command"].startswith("signoff sim") and run["date"].startswith("2026-01-02")


def test_generator_writes_each_corner_on_its_own_rail(stand_in_runs, tmp_path):
    output = tmp_path / "vicinal_rx.ibs"
    summary = vicinal_ibis.generate(vicinal_rx.ibis_params, vicinal_rx.ami_params,
                                    [folder for folder, _ in stand_in_runs], output)
    assert summary["c_comp"] == pytest.approx([1000e-15, 800e-15, 1200e-15], abs=1e-16)
    assert summary["termination_ohm"] == pytest.approx([50, 55, 45], rel=2e-3)

    blocks = vicinal_ibis.table_blocks(output.read_text())
    rows = dict(blocks["power_clamp"][1])
    for index, (_, vcc, _, termination, _) in enumerate(STAND_IN_CORNERS):
        expected = (vcc - 1.0 - open_voltage(vcc, termination)) / termination
        assert rows[1.0][index] == pytest.approx(expected, rel=1e-3)
    gnd = dict(blocks["gnd_clamp"][1])
    assert gnd[1.0][0] == pytest.approx((1.0 - open_voltage(2.5, 50)) / 10e3, rel=1e-3)
    text = output.read_text()
    assert "| min: ss_hot, bench ibis, 2026-01-02 03:04+00:00" in text
    assert "[Temperature Range]     27.0  105.0  -40.0" in text


def test_c_comp_takes_the_extremes_in_either_order(stand_in_runs, tmp_path):
    folders = []
    for (folder, _), value in zip(stand_in_runs, (1e-12, 0.7e-12, 1.3e-12)):
        copy = tmp_path / folder.name
        shutil.copytree(folder, copy)
        record = json.loads((copy / "run.json").read_text())
        record["c_comp_f"] = {code: value for code in record["c_comp_f"]}
        (copy / "run.json").write_text(json.dumps(record))
        folders.append(copy)
    summary = vicinal_ibis.generate(vicinal_rx.ibis_params, vicinal_rx.ami_params, folders, tmp_path / "vicinal_rx.ibs")
    assert summary["c_comp"] == pytest.approx([1000e-15, 700e-15, 1300e-15], abs=1e-16)


def test_generator_refuses_runs_of_different_trees(stand_in_runs, tmp_path):
    folders = []
    for (folder, _), commit in zip(stand_in_runs, ("0123456789ab", "0123456789ab", "ba9876543210")):
        copy = tmp_path / folder.name
        shutil.copytree(folder, copy)
        record = json.loads((copy / "run.json").read_text())
        (copy / "run.json").write_text(json.dumps({**record, "commit": commit}))
        folders.append(copy)
    with pytest.raises(vicinal_ibis.IbisError, match="different trees"):
        vicinal_ibis.generate(vicinal_rx.ibis_params, vicinal_rx.ami_params, folders, tmp_path / "vicinal_rx.ibs")
    record = json.loads((folders[2] / "run.json").read_text())
    (folders[2] / "run.json").write_text(json.dumps({**record, "commit": "0123456789ab", "inputs": "f" * 16}))
    with pytest.raises(vicinal_ibis.IbisError, match="inputs"):
        vicinal_ibis.generate(vicinal_rx.ibis_params, vicinal_rx.ami_params, folders, tmp_path / "vicinal_rx.ibs")


def test_generator_refuses_missing_and_garbled_runs(stand_in_runs, tmp_path):
    folders = [folder for folder, _ in stand_in_runs]
    output = tmp_path / "vicinal_rx.ibs"
    with pytest.raises(vicinal_ibis.IbisError):
        vicinal_ibis.generate(vicinal_rx.ibis_params, vicinal_rx.ami_params,
                              [tmp_path / "absent", *folders[1:]], output)
    with pytest.raises(vicinal_ibis.IbisError):
        vicinal_ibis.generate(vicinal_rx.ibis_params, vicinal_rx.ami_params, [folders[1], folders[0], folders[2]],
                              output)

    garbled = tmp_path / "garbled"
    shutil.copytree(folders[0], garbled)
    lines = (garbled / "pin_iv.csv").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (garbled / "pin_iv.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(vicinal_ibis.IbisError):
        vicinal_ibis.generate(vicinal_rx.ibis_params, vicinal_rx.ami_params, [garbled, *folders[1:]], output)

    short = tmp_path / "short"
    shutil.copytree(folders[0], short)
    lines = (short / "pin_iv.csv").read_text().splitlines()
    (short / "pin_iv.csv").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(vicinal_ibis.IbisError):
        vicinal_ibis.generate(vicinal_rx.ibis_params, vicinal_rx.ami_params, [short, *folders[1:]], output)
    assert not output.exists()


# the shipped file

def test_shipped_file_passes_the_check():
    summary = vicinal_ibis.check(IBS)
    assert summary["c_comp"][1] <= summary["c_comp"][0] <= summary["c_comp"][2]
    assert all(35 <= value <= 70 for value in summary["termination_ohm"])
    assert all(2 <= count <= 100 for count in summary["rows"].values())


def test_shipped_file_names_the_ami_model():
    from pyibisami.ibis.file import IBISModel

    model = IBISModel(str(IBS)).get_model("vicinal_rx")
    assert model.is_ami and model.mtype == "Input"
    assert not model.spec_warnings
    assert model.get_ami_files(is_tx=False) == ("vicinal_rx_x86_amd64.so", "vicinal_rx.ami")
    assert [entry.dll for entry in model.ami_executables] == ["vicinal_rx_x86_amd64.so"]
    assert vicinal_ibis.makefile_libraries() == {"vicinal_rx_x86_amd64.so"}
    assert (ROOT / "model" / "vicinal_rx.ami").read_text().startswith("(vicinal_rx")
    first = IBS.read_text().splitlines()[0]
    assert first.startswith("| Generated by model/vicinal_ibis.py")


def test_built_model_folder_holds_what_the_ibs_names():
    import subprocess

    from pyibisami.ibis.file import IBISModel

    subprocess.run(["make", "-s", "-C", str(ROOT / "model")], check=True)
    folder = ROOT / "build" / "model"
    ibis = IBISModel(str(folder / "vicinal_rx.ibs"))
    assert ibis.dll_path == folder / "vicinal_rx_x86_amd64.so" and ibis.dll_path.is_file()
    assert ibis.ami_path == folder / "vicinal_rx.ami"
    for name in ("vicinal_rx.ibs", "vicinal_rx.ami"):
        assert (folder / name).read_bytes() == (ROOT / "model" / name).read_bytes()


def test_shipped_file_names_a_run_beside_c_comp_and_each_table():
    text = IBS.read_text()
    for keyword in ("Model", "GND Clamp", "POWER Clamp"):
        block = text.split(f"[{keyword}]", 1)[1]
        for label, corner in vicinal_ibis.CORNERS:
            assert re.search(rf"\| {label}: {corner}, bench ibis, .*\n\|\s+signoff sim \S+ ibis --corner {corner}\b",
                             block.split("\n[", 1)[0]), (keyword, corner)
    assert re.search(r"commit\s+[0-9a-f]{12}\.", text) and "uncommitted" not in text


def test_shipped_file_comes_from_the_current_bench():
    # a change to the bench, its cells or the transmitter needs make ibis and the new .ibs
    assert vicinal_ibis.inputs_line(IBS.read_text()) == bench.inputs_digest(), "run make ibis"


def test_extra_executable_is_refused(tmp_path):
    extra = "Executable Windows_VisualStudio_64   vicinal_rx_x86_amd64.dll  vicinal_rx.ami\n"
    copy = copy_with(tmp_path, lambda text: text.replace("[Algorithmic Model]\n", "[Algorithmic Model]\n" + extra))
    with pytest.raises(vicinal_ibis.IbisCheckError, match="no other"):
        vicinal_ibis.check(copy)
    # after the test configurations pyibis-ami takes the line as a subparameter of the last one
    copy = copy_with(tmp_path, lambda text: text.replace("[End Algorithmic Model]", extra + "[End Algorithmic Model]"))
    with pytest.raises(vicinal_ibis.IbisCheckError, match="max_time_domain holds executable"):
        vicinal_ibis.check(copy)


def copy_with(tmp_path, change):
    copy = tmp_path / "copy" / "vicinal_rx.ibs"
    copy.parent.mkdir(exist_ok=True)
    copy.write_text(change(IBS.read_text()))
    return copy


def first_row(text, keyword):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"[{keyword}]"))
    return next(index for index in range(start + 1, len(lines)) if lines[index].strip()
                and not lines[index].lstrip().startswith("|"))


def cut_at(fraction):
    return lambda text: text[:int(len(text) * fraction)]


def garbled_number(text):
    lines = text.splitlines()
    row = first_row(text, "POWER Clamp") + 30
    lines[row] = lines[row].replace("e-0", "q-0", 1)
    return "\n".join(lines) + "\n"


def garbled_keyword(text):
    return text.replace("[GND Clamp]", "[GND Clmap]", 1)


def garbled_bytes(text):
    middle = len(text) // 2
    return text[:middle] + "\x00\xff\x00" + text[middle + 3:]


def dropped_line(text):
    lines = text.splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("C_comp"))
    return "\n".join(lines[:row] + lines[row + 1:]) + "\n"


BROKEN = {
    "cut inside the header": cut_at(0.1),
    "cut inside the gnd clamp table": cut_at(0.55),
    "cut inside the power clamp table": cut_at(0.8),
    "cut before [END]": lambda text: text[:text.rindex("[END]")],
    "cut inside a row": lambda text: text[:text.rindex("e-0", 0, text.rindex("[END]"))],
    "empty": lambda text: "",
    "number garbled": garbled_number,
    "keyword garbled": garbled_keyword,
    "bytes garbled": garbled_bytes,
    "c_comp dropped": dropped_line,
    "run lines dropped": lambda text: re.sub(r"^\| (typ|min|max): .*\n\|\s+signoff sim .*\n", "", text, flags=re.M),
}


@pytest.mark.parametrize("case", BROKEN)
def test_truncated_and_garbled_copies_fail(tmp_path, case):
    copy = copy_with(tmp_path, BROKEN[case])
    assert copy.read_text() != IBS.read_text()
    with pytest.raises(vicinal_ibis.IbisCheckError):
        vicinal_ibis.check(copy)


def replace_row(text, keyword, offset, row_change):
    lines = text.splitlines()
    row = first_row(text, keyword) + offset
    words = lines[row].split()
    lines[row] = "  ".join(row_change(words))
    return "\n".join(lines) + "\n"


def scale_table(text, keyword, factor):
    lines = text.splitlines()
    row = first_row(text, keyword)
    while row < len(lines) and lines[row].strip():
        words = lines[row].split()
        lines[row] = "  ".join([words[0]] + [f"{float(word) * factor:.4e}" for word in words[1:]])
        row += 1
    return "\n".join(lines) + "\n"


def cut_table(text, keyword, kept):
    lines = text.splitlines()
    row = first_row(text, keyword)
    end = row
    while end < len(lines) and lines[end].strip():
        end += 1
    return "\n".join(lines[:row + kept] + lines[end:]) + "\n"


def swap_c_comp(text):
    lines = text.splitlines()
    row = next(index for index, line in enumerate(lines) if re.match(r"C_comp\s+\d", line))
    words = lines[row].split()
    lines[row] = f"C_comp  {words[1]}  {words[3]}  {words[2]}"
    return "\n".join(lines) + "\n"


def doubled_termination(text):
    # the power table's termination copied into the gnd table, as if counted twice
    lines = text.splitlines()
    power = dict(vicinal_ibis.table_blocks(text)["power_clamp"][1])
    row = first_row(text, "GND Clamp")
    vcc = 2.5
    while row < len(lines) and lines[row].strip():
        words = lines[row].split()
        voltage = float(words[0])
        extra = power.get(round(vcc - voltage, 4))
        if extra is not None and 0 <= voltage <= vcc:
            words = [words[0]] + [f"{float(word) + float(value):.4e}" for word, value in zip(words[1:], extra)]
        lines[row] = "  ".join(words)
        row += 1
    return "\n".join(lines) + "\n"


# copies that pyibis-ami loads without complaint, each with the fault the check must name
LENIENT = {
    "min column left out": (lambda text: replace_row(text, "GND Clamp", 5, lambda words: [*words[:2], "NA", words[3]]),
                            "lacks a number"),
    "table cut short": (lambda text: cut_table(text, "GND Clamp", 60), "spans"),
    "sign flipped": (lambda text: replace_row(text, "POWER Clamp", 70, lambda words: [
        words[0], *(f"{-float(word):.4e}" for word in words[1:])]), "not monotonic"),
    "c_comp out of order": (swap_c_comp, "not ordered"),
    "other ami file": (lambda text: text.replace("  vicinal_rx.ami", "  other_rx.ami"), "does not name"),
    "termination doubled": (lambda text: scale_table(text, "POWER Clamp", 0.5), "termination"),
    "termination counted twice": (doubled_termination, "GND Clamp"),
}


@pytest.mark.parametrize("case", LENIENT)
def test_check_catches_what_pyibis_ami_accepts(tmp_path, case):
    from pyibisami.ibis.file import IBISModel

    change, words = LENIENT[case]
    copy = copy_with(tmp_path, change)
    IBISModel(str(copy))
    with pytest.raises(vicinal_ibis.IbisCheckError, match=words):
        vicinal_ibis.check(copy)


def test_inputs_digest_follows_every_input(tmp_path):
    for name in bench.INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    assert bench.inputs_digest(tmp_path) == bench.inputs_digest()
    for name in bench.INPUTS:
        kept = (tmp_path / name).read_text()
        (tmp_path / name).write_text(kept + "\n")
        assert bench.inputs_digest(tmp_path) != bench.inputs_digest()
        (tmp_path / name).write_text(kept)
    (tmp_path / bench.INPUTS[1]).unlink()
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.inputs_digest(tmp_path)
