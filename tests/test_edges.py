import numpy as np
import pytest

from neetrip.edges import (
    Delays,
    crossings,
    dispersion,
    energy_pj,
    range_error_cm,
    read_wrdata,
    toggles,
    transient_delays,
)
from neetrip.errors import MeasureError

VDD = 1.8
VCM = 0.9
VTH = 0.92
STEP = 1e-12
PS = 1e-12
NS = 1e-9
WINDOW = 3e-9


def sine(frequency, amplitude, periods):
    time = np.arange(0, round(periods / frequency / STEP)) * STEP
    vin = VCM + amplitude * np.sin(2 * np.pi * frequency * time)
    first = np.arcsin((VTH - VCM) / amplitude) / (2 * np.pi * frequency)
    inputs = first + np.arange(int(periods)) / frequency
    return time, vin, inputs


def output(time, rises, falls, low=0.0, high=VDD, edge=50 * PS):
    shape = np.zeros_like(time)
    for rise in rises:
        shape += np.clip((time - rise) / edge + 0.5, 0, 1)
    for fall in falls:
        shape -= np.clip((time - fall) / edge + 0.5, 0, 1)
    return low + (high - low) * shape


def delays_1ghz(rise_after, fall_after=0.8 * NS, extra_rises=(), extra_falls=(), periods=3):
    time, vin, inputs = sine(1e9, 0.04, periods)
    rises = [inputs[k] + delay for k, delay in enumerate(rise_after)] + list(extra_rises)
    falls = [inputs[k] + fall_after for k in range(len(rise_after))] + list(extra_falls)
    return transient_delays(time, vin, output(time, rises, falls), VTH, VDD, 3), inputs


# crossings

def test_crossings_interpolate_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(time, values, 0.25, True), [0.25, 2.25])
    assert np.allclose(crossings(time, values, 0.25, False), [1.75, 3.75])


def test_crossings_refuse_garbled_waveform():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, True)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, True)


# delays

def test_clean_three_cycles_at_1ghz():
    chosen = [300 * PS, 450 * PS, 520 * PS]
    result, _ = delays_1ghz(chosen)
    assert not result.flag and result.reason == ""
    assert np.allclose(result.delays, chosen, rtol=0, atol=1 * PS)


def test_no_output_at_1ghz_prints_the_window():
    time, vin, _ = sine(1e9, 0.04, 3)
    result = transient_delays(time, vin, np.zeros_like(time), VTH, VDD, 3)
    assert result.flag and result.delays == [WINDOW] * 3
    assert "cycle 0" in result.reason
    assert max(result.delays) > 1.5 * NS


def test_long_edge_at_100mhz():
    time, vin, inputs = sine(1e8, 0.04, 1)
    vout = output(time, [inputs[0] + 1.2 * NS], [inputs[0] + 5 * NS])
    result = transient_delays(time, vin, vout, VTH, VDD, 1)
    assert not result.flag
    assert result.delays[0] == pytest.approx(1.2 * NS, abs=1 * PS)


@pytest.mark.parametrize("delay, flag", [(2.99 * NS, False), (3.01 * NS, True)])
def test_window_edge(delay, flag):
    time, vin, inputs = sine(1e8, 0.04, 1)
    vout = output(time, [inputs[0] + delay], [inputs[0] + 6 * NS])
    result = transient_delays(time, vin, vout, VTH, VDD, 1)
    assert result.flag is flag
    assert result.delays[0] == pytest.approx(WINDOW if flag else delay, abs=1 * PS)


@pytest.mark.parametrize("rest, flag", [(0.17, False), (0.19, True)])
def test_output_at_rest(rest, flag):
    time, vin, inputs = sine(1e9, 0.04, 3)
    vout = output(time, inputs + 300 * PS, inputs + 800 * PS, low=rest)
    result = transient_delays(time, vin, vout, VTH, VDD, 3)
    assert result.flag is flag
    assert result.reason.startswith("at rest") is flag


def test_edge_before_first_input_crossing():
    result, _ = delays_1ghz([300 * PS] * 3, extra_rises=[30 * PS], extra_falls=[60 * PS])
    assert result.flag and result.delays == [WINDOW] * 3
    assert result.reason.startswith("before cycle 0")


def test_missed_third_cycle():
    result, _ = delays_1ghz([300 * PS, 300 * PS])
    assert result.flag and result.reason.startswith("cycle 2")


def test_glitch_in_second_cycle():
    _, _, inputs = sine(1e9, 0.04, 3)
    glitch = [inputs[1] + 400 * PS, inputs[1] + 500 * PS]
    result, _ = delays_1ghz([300 * PS] * 3, extra_rises=[glitch[1]], extra_falls=[glitch[0]])
    assert result.flag and result.reason.startswith("cycle 1: output rises 2 times")


def test_fall_after_the_next_rising_crossing_belongs_to_its_own_input_fall():
    # the input falls 333 ps after each rising crossing, so 1.05 ns is a 717 ps fall delay
    result, _ = delays_1ghz([300 * PS] * 3, fall_after=1.05 * NS, periods=4)
    assert not result.flag and result.reason == ""
    assert np.allclose(result.delays, [300 * PS] * 3, rtol=0, atol=1 * PS)


def test_output_held_high_past_the_next_input_fall():
    result, _ = delays_1ghz([300 * PS] * 3, fall_after=1.40 * NS, periods=4)
    assert result.flag and result.reason.startswith("cycle 0: output falls 0 times")


def test_delay_past_one_period_is_a_missed_cycle():
    result, _ = delays_1ghz([1.1 * NS] * 3, fall_after=1.6 * NS)
    assert result.flag and result.reason.startswith("cycle 0")


def test_too_few_input_crossings():
    time, vin, _ = sine(1e9, 0.04, 2)
    with pytest.raises(MeasureError):
        transient_delays(time, vin, np.zeros_like(time), VTH, VDD, 3)


def test_garbled_transient():
    time, vin, _ = sine(1e9, 0.04, 3)
    vout = np.zeros_like(time)
    vout[10] = np.nan
    with pytest.raises(MeasureError):
        transient_delays(time, vin, vout, VTH, VDD, 3)
    with pytest.raises(MeasureError):
        transient_delays(time, vin, vout[:-1], VTH, VDD, 3)


# figures

def test_dispersion_in_both_orders():
    delays = [310 * PS, 120 * PS, 560 * PS]
    assert dispersion(delays) == pytest.approx(440 * PS)
    assert dispersion(delays[::-1]) == pytest.approx(440 * PS)


@pytest.mark.parametrize("delays", [[], [100 * PS, float("nan")]])
def test_dispersion_refuses(delays):
    with pytest.raises(MeasureError):
        dispersion(delays)


def test_range_error():
    assert range_error_cm(233 * PS) == pytest.approx(6.985, abs=1e-3)
    with pytest.raises(MeasureError):
        range_error_cm(float("nan"))


@pytest.mark.parametrize("order", [1, -1])
def test_energy_takes_the_largest(order):
    currents = [0.6e-3, 1.2e-3][::order]
    delays = [400 * PS, 800 * PS][::order]
    assert energy_pj(VDD, currents, delays) == pytest.approx(1.728)


@pytest.mark.parametrize("currents, delays", [([], [1 * NS]), ([1e-3], []), ([-1e-3], [1 * NS])])
def test_energy_refuses(currents, delays):
    with pytest.raises(MeasureError):
        energy_pj(VDD, currents, delays)


# toggles

def toggle_case(peak=1.0, floor=0.0, periods=7, skip=None):
    time, vin, inputs = sine(5e8, 0.07, periods)
    kept = [k for k in range(len(inputs)) if k not in (3, skip)]
    vout = output(time, inputs[kept] + 300 * PS, inputs[kept] + 1 * NS, low=floor * VDD)
    vout += output(time, [inputs[3] + 300 * PS], [inputs[3] + 1 * NS], high=peak * VDD - floor * VDD)
    return toggles(time, vin, vout, VTH, VDD)


@pytest.mark.parametrize(
    "peak, floor, expected",
    [(1.0, 0.0, 1), (0.8, 0.0, 0), (0.89, 0.0, 0), (0.91, 0.0, 1), (1.0, 0.11, 0), (1.0, 0.09, 1)],
)
def test_toggle_levels(peak, floor, expected):
    assert toggle_case(peak, floor) == expected


def test_toggle_ignores_the_first_cycle():
    assert toggle_case(skip=0) == 1
    assert toggle_case(skip=2) == 0


def test_toggle_too_few_cycles():
    with pytest.raises(MeasureError):
        toggle_case(periods=6)


# wrdata

GOOD = """ time            v(vin)          v(p4)
 0.000000e+00    9.000000e-01    1.000000e-03
 1.000000e-12    9.010000e-01    2.000000e-03
 2.000000e-12    9.020000e-01    3.000000e-03
"""


def test_read_wrdata(tmp_path):
    path = tmp_path / "tran.data"
    path.write_text(GOOD)
    data = read_wrdata(path, ["v(vin)", "v(p4)"])
    assert sorted(data) == ["time", "v(p4)", "v(vin)"]
    assert np.allclose(data["time"], [0, 1e-12, 2e-12])
    assert np.allclose(data["v(p4)"], [1e-3, 2e-3, 3e-3])


@pytest.mark.parametrize(
    "text, names",
    [
        (None, ["v(vin)"]),
        (GOOD.replace("9.010000e-01", "9.01x000e-01"), ["v(vin)"]),
        (GOOD, ["v(out)"]),
        (GOOD.replace("2.000000e-03", "nan"), ["v(p4)"]),
        (GOOD.split("\n", 1)[1], ["v(vin)"]),
        ("\n".join(GOOD.splitlines()[:2]), ["v(vin)"]),
        (GOOD.replace("2.000000e-12", "1.000000e-12"), ["v(vin)"]),
        (GOOD.replace("    3.000000e-03", ""), ["v(vin)"]),
    ],
    ids=["missing", "garbled", "no_column", "nan", "no_header", "one_row", "time_repeats", "short_row"],
)
def test_read_wrdata_refuses(tmp_path, text, names):
    path = tmp_path / "tran.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match="tran.data"):
        read_wrdata(path, names)


def test_judged_crossings_are_the_first_and_the_last():
    found = Delays([1e-9, 2e-9, 3e-9])
    assert found.judged(3) == [1e-9, 3e-9]
    assert found.judged(1) == [1e-9]
