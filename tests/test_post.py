from pathlib import Path

import numpy as np
import pytest

from neetrip import benches, edges, post, simulate
from neetrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "specs" / "threshold_detector.yaml"
SPEC = load_spec(SPEC_PATH)
VDD = 1.8
VCM = 0.9
VTH = 0.92
PS = 1e-12
NS = 1e-9
SAMPLE = 5 * PS
EDGE = 50 * PS
FALL_AFTER = 0.3 * NS

# rise delays in ns per judged cycle, the last one repeated for later cycles
DELAYS_NS = {
    "delay_20mv_100mhz": [0.52],
    "delay_20mv_600mhz": [0.55, 0.56, 0.57],
    "delay_20mv_1ghz": [0.45, 0.47, 0.49],
    "delay_50mv_100mhz": [0.40],
    "delay_50mv_600mhz": [0.40],
    "delay_50mv_1ghz": [0.40],
    "delay_100mv_100mhz": [0.33],
    "delay_100mv_600mhz": [0.33],
    "delay_100mv_1ghz": [0.33],
    "delay_200mv_100mhz": [0.25],
    "delay_200mv_600mhz": [0.25],
    "delay_200mv_1ghz": [0.25],
    "toggle_500mhz": [0.20],
    "toggle_1ghz": [0.20],
}

LOG = """\
static_current_ma = {below:.6e}
current_below_100mv_ma = {below:.6e}
static_current_ma = 4.100000e-01
current_below_20mv_ma = 4.100000e-01
static_current_ma = 4.300000e-01
current_above_20mv_ma = 4.300000e-01
static_current_ma = {above:.6e}
current_above_100mv_ma = {above:.6e}
systematic_offset_mv = 4.200000e-01
"""


# synthetic waveforms

def input_crossings(case):
    phase = np.arcsin((VTH - VCM) / case.amplitude) / (2 * np.pi)
    cycle = np.arange(int(case.stop * case.frequency) + 2)
    rising = benches.START + (phase + cycle) / case.frequency
    falling = benches.START + (0.5 - phase + cycle) / case.frequency
    keep = rising < case.stop
    return rising[keep], falling[keep]


def ramps(time, rises, falls):
    shape = np.zeros_like(time)
    for rise in rises:
        shape += np.clip((time - rise) / EDGE + 0.5, 0, 1)
    for fall in falls:
        shape -= np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return VDD * shape


def waveform(case, delays_ns):
    time = np.arange(round(case.stop / SAMPLE) + 1) * SAMPLE
    angle = 2 * np.pi * case.frequency * (time - benches.START)
    vin = np.where(time > benches.START, VCM + case.amplitude * np.sin(angle), VCM)
    rising, falling = input_crossings(case)
    delays = (list(delays_ns) + [delays_ns[-1]] * len(rising))[:len(rising)]
    load = ramps(time, rising + np.array(delays) * NS, falling + FALL_AFTER)
    return time, vin, load


def write_waveform(path, time, vin, load):
    with open(path, "w") as file:
        file.write(" time v(vin) v(load)\n")
        np.savetxt(file, np.column_stack([time, vin, load]), fmt="%.9e")


def run_folder(folder, delays=None, currents=(0.58, 0.77), loads=None):
    delays = {**DELAYS_NS, **(delays or {})}
    loads = loads or {}
    below, above = currents
    (folder / "run.log").write_text(LOG.format(below=below, above=above))
    for case in benches.transients(SPEC):
        time, vin, load = waveform(case, delays[case.name])
        if case.name in loads:
            load = loads[case.name](time, load)
        write_waveform(folder / f"{case.name}.txt", time, vin, load)
    return folder


# running the post script

def arguments(folder):
    return ["--spec", str(SPEC_PATH), "--folder", str(folder), "--vdd", "1.8"]


def figures(folder, capsys, **changes):
    assert post.main(arguments(run_folder(folder, **changes))) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def refused(capsys, argv):
    code = post.main(argv)
    out, err = capsys.readouterr()
    assert code != 0
    assert "=" not in out
    return err


# clean run

def test_clean_folder_prints_every_figure(tmp_path, capsys):
    printed = figures(tmp_path, capsys)
    assert printed["delay_20mv_ns"] == pytest.approx([0.52, 0.55, 0.57, 0.45, 0.49], abs=1e-3)
    assert printed["dispersion_ps"] == [pytest.approx(320, abs=0.1)]
    assert printed["range_error_cm"] == [pytest.approx(9.593, abs=1e-3)]
    assert printed["energy_pj"] == [pytest.approx(1.8 * 0.77 * 0.57, abs=1e-4)]
    assert printed["toggle_500mhz"] == [1]
    assert printed["toggle_1ghz"] == [1]
    assert printed["flagged_transients"] == [0]


def test_clean_folder_prints_first_and_third_crossings(tmp_path, capsys):
    printed = figures(tmp_path, capsys)
    assert printed["delay_20mv_600mhz_first_ns"] == [pytest.approx(0.55, abs=1e-3)]
    assert printed["delay_20mv_600mhz_third_ns"] == [pytest.approx(0.57, abs=1e-3)]
    assert printed["delay_20mv_100mhz_first_ns"] == [pytest.approx(0.52, abs=1e-3)]
    assert "delay_20mv_100mhz_third_ns" not in printed


# row limits

def test_delay_just_past_the_row_limit(tmp_path, capsys):
    printed = figures(tmp_path, capsys, delays={"delay_20mv_100mhz": [1.501]})
    assert max(printed["delay_20mv_ns"]) == pytest.approx(1.501, abs=2e-4)
    assert max(printed["delay_20mv_ns"]) > 1.5


@pytest.mark.parametrize("largest, spread, past", [(0.651, 401, True), (0.649, 399, False)])
def test_dispersion_either_side_of_the_row_limit(tmp_path, capsys, largest, spread, past):
    printed = figures(tmp_path, capsys, delays={"delay_20mv_100mhz": [largest]})
    assert printed["dispersion_ps"] == [pytest.approx(spread, abs=0.1)]
    assert (printed["dispersion_ps"][0] > 400) is past


# unequal values in both orders

@pytest.mark.parametrize(
    "delays, spread, largest",
    [
        ({"delay_20mv_100mhz": [0.60], "delay_200mv_1ghz": [0.25, 0.25, 0.18]}, 420, 0.60),
        (
            {"delay_20mv_100mhz": [0.16], "delay_20mv_600mhz": [0.50], "delay_20mv_1ghz": [0.45, 0.47, 0.55]},
            390,
            0.55,
        ),
    ],
    ids=["largest_first", "largest_last"],
)
def test_dispersion_spans_every_case_in_either_order(tmp_path, capsys, delays, spread, largest):
    printed = figures(tmp_path, capsys, delays=delays)
    assert max(printed["delay_20mv_ns"]) == pytest.approx(largest, abs=1e-3)
    assert printed["dispersion_ps"] == [pytest.approx(spread, abs=0.1)]
    assert printed["energy_pj"] == [pytest.approx(1.8 * 0.77 * largest, abs=1e-4)]


@pytest.mark.parametrize("currents", [(0.58, 0.77), (0.77, 0.58)], ids=["above_larger", "below_larger"])
def test_energy_takes_the_larger_current_and_the_largest_20mv_delay(tmp_path, capsys, currents):
    # a 50 mV delay longer than every 20 mV one must not enter the energy
    delays = {"delay_20mv_600mhz": [0.70, 0.56, 0.57], "delay_50mv_100mhz": [0.90]}
    printed = figures(tmp_path, capsys, delays=delays, currents=currents)
    assert printed["energy_pj"] == [pytest.approx(0.9702, abs=1e-4)]


# flagged transients

def test_output_that_never_rises_reads_the_window(tmp_path, capsys):
    loads = {"delay_20mv_1ghz": lambda time, load: np.zeros_like(load)}
    printed = figures(tmp_path, capsys, loads=loads)
    assert printed["delay_20mv_1ghz_first_ns"] == [pytest.approx(3.0, abs=1e-9)]
    assert printed["delay_20mv_1ghz_third_ns"] == [pytest.approx(3.0, abs=1e-9)]
    assert printed["flagged_transients"] == [1]
    assert max(printed["delay_20mv_ns"]) == pytest.approx(3.0, abs=1e-9)
    assert max(printed["delay_20mv_ns"]) > 1.5


def test_long_edge_at_100mhz(tmp_path, capsys):
    printed = figures(tmp_path, capsys, delays={"delay_20mv_100mhz": [1.2]})
    assert printed["delay_20mv_100mhz_first_ns"] == [pytest.approx(1.2, abs=1e-3)]
    assert printed["flagged_transients"] == [0]


def test_inverted_output_high_at_rest_is_flagged(tmp_path, capsys):
    loads = {"delay_50mv_600mhz": lambda time, load: VDD - load}
    printed = figures(tmp_path, capsys, loads=loads)
    assert printed["delay_50mv_600mhz_first_ns"] == [pytest.approx(3.0, abs=1e-9)]
    assert printed["delay_50mv_600mhz_third_ns"] == [pytest.approx(3.0, abs=1e-9)]
    assert printed["flagged_transients"] == [1]


def test_edge_before_the_first_input_crossing_is_flagged(tmp_path, capsys):
    loads = {"delay_20mv_600mhz": lambda time, load: load + ramps(time, [60 * PS], [130 * PS])}
    printed = figures(tmp_path, capsys, loads=loads)
    assert printed["delay_20mv_600mhz_first_ns"] == [pytest.approx(3.0, abs=1e-9)]
    assert printed["delay_20mv_600mhz_third_ns"] == [pytest.approx(3.0, abs=1e-9)]
    assert printed["flagged_transients"] == [1]


# range error

def test_range_error_of_100ps(tmp_path, capsys):
    delays = {name: [0.30] for name in DELAYS_NS}
    delays["delay_100mv_600mhz"] = [0.30, 0.30, 0.40]
    printed = figures(tmp_path, capsys, delays=delays)
    assert printed["dispersion_ps"] == [pytest.approx(100, abs=0.1)]
    assert printed["range_error_cm"] == [pytest.approx(2.998, abs=1e-3)]


# refused inputs

def drop_waveform(folder):
    (folder / "toggle_1ghz.txt").unlink()


def garble_waveform(folder):
    path = folder / "delay_50mv_600mhz.txt"
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[1] = "9.0x0e-01"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_current(folder):
    path = folder / "run.log"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("current_above_100mv_ma")]
    path.write_text("\n".join(kept) + "\n")


def failed_current(folder):
    path = folder / "run.log"
    text = path.read_text().replace("current_above_100mv_ma = 7.700000e-01", "current_above_100mv_ma = failed")
    path.write_text(text)


@pytest.mark.parametrize(
    "damage, message",
    [
        (drop_waveform, "toggle_1ghz.txt: cannot read"),
        (garble_waveform, "delay_50mv_600mhz.txt, line 11"),
        (drop_current, "the deck printed no current_above_100mv_ma"),
        (failed_current, "current_above_100mv_ma = failed is not a number"),
    ],
    ids=["missing_waveform", "garbled_waveform", "missing_current", "failed_current"],
)
def test_damaged_folder_prints_no_figure(tmp_path, capsys, damage, message):
    damage(run_folder(tmp_path))
    err = refused(capsys, arguments(tmp_path))
    assert message in err


def test_missing_folder_prints_no_figure(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    err = refused(capsys, ["--spec", str(SPEC_PATH), "--vdd", "1.8"])
    assert "SIGNOFF_DIR is not set" in err


def test_missing_supply_prints_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    err = refused(capsys, ["--spec", str(SPEC_PATH), "--folder", str(run_folder(tmp_path))])
    assert "SIGNOFF_VDD is not set" in err


def test_garbled_supply_prints_no_figure(tmp_path, capsys):
    argv = ["--spec", str(SPEC_PATH), "--folder", str(run_folder(tmp_path)), "--vdd", "1.8V"]
    assert "'1.8V' is not a number" in refused(capsys, argv)


@pytest.mark.parametrize("key, value", [("output_fraction", 0.45), ("low_fraction", 0.2), ("high_fraction", 0.8)])
def test_other_switching_fractions_are_refused(tmp_path, capsys, key, value):
    text = SPEC_PATH.read_text()
    if key == "output_fraction":
        text = text.replace("output_fraction: 0.5", f"output_fraction: {value}")
    else:
        text = text.replace(f"    {key}: {0.1 if key == 'low_fraction' else 0.9}", f"    {key}: {value}")
    assert text != SPEC_PATH.read_text()
    changed = tmp_path / "spec.yaml"
    changed.write_text(text)
    folder = tmp_path / "run"
    folder.mkdir()
    run_folder(folder)
    err = refused(capsys, ["--spec", str(changed), "--folder", str(folder), "--vdd", "1.8"])
    assert "edge measures apply" in err


# a second measurement by ngspice on a waveform it wrote itself

DECK = """\
* known delay for the post script
Vin vin 0 dc 0.9 sin(0.9 0.04 1e8 0.2n)
Vload load 0 pulse(0 1.8 {rise_start} 50p 50p {width} 20n)
.control
set wr_singlescale
set wr_vecnames
tran 5p 8.2n
meas tran delay trig v(vin) val=0.92 rise=1 targ v(load) val=0.9 rise=1
print delay
wrdata delay.txt v(vin) v(load)
quit
.endc
.end
"""


def test_delay_of_an_ngspice_waveform_against_hand_and_meas(tmp_path):
    # vin crosses 0.92 V at 0.2 ns plus asin(0.5) / (2 pi 100 MHz) = 1.0333 ns; the load is at 0.9 V 0.6 ns later
    crossing = 0.2e-9 + np.arcsin(0.5) / (2 * np.pi * 1e8)
    rise_start = crossing + 0.6e-9 - 25e-12
    deck = DECK.format(rise_start=f"{rise_start:.6e}", width="3.5n")
    result = simulate.run_job(simulate.Job("known_delay", tmp_path, deck))
    wave = edges.read_wrdata(tmp_path / "delay.txt", ["v(vin)", "v(load)"])
    measured = edges.transient_delays(wave["time"], wave["v(vin)"], wave["v(load)"], VTH, VDD, 1)
    assert not measured.flag
    assert measured.delays[0] == pytest.approx(0.6e-9, abs=1e-12)
    assert result.figures["delay"] == pytest.approx(measured.delays[0], abs=1e-12)
