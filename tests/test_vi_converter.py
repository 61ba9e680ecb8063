import contextlib
import math
from pathlib import Path

import numpy as np
import pytest

from neetrip import characterise, circuit, cli, spec as specification
from neetrip.equations import vi_converter as vi
from neetrip.characterise import Grid, Table
from neetrip.errors import ToolError

ROOT = Path(__file__).resolve().parents[1]
with contextlib.chdir(ROOT):
    SPEC = specification.load_spec("specs/threshold_detector.yaml")
SIZES = ROOT / "designs/threshold_detector/sizes.yaml"

# square-law devices, the same for both types, so that the bias point and gm follow by hand
K = 1e-4
VT = 0.4
SQUARE_GRID = Grid(lengths=(0.15, 0.18), vds=(0.1, 0.45, 0.9, 1.35, 1.8), vsb=(0.0, 0.5, 1.0))
CAPACITANCES = {"cgg": 2e-15, "cgs": 1e-15, "cgd": 0.5e-15, "cdg": 0.5e-15, "cdb": 1e-15, "csb": 1e-15,
                "cjd": 0.5e-15, "cjs": 0.5e-15, "cdd": 1.5e-15}


def square_table(corner):
    shape = (len(SQUARE_GRID.lengths), len(SQUARE_GRID.vds), len(SQUARE_GRID.vsb), len(SQUARE_GRID.vgs))
    vgs = np.broadcast_to(SQUARE_GRID.vgs, shape)
    overdrive = np.maximum(vgs - VT, 0.0)
    arrays = {}
    for kind in characterise.KINDS:
        values = {quantity: np.zeros(shape) for quantity in characterise.QUANTITIES}
        values["id"] = K * overdrive ** 2
        values["gm"] = 2 * K * overdrive
        values["vdsat"] = overdrive.copy()
        values["vth"] = np.full(shape, VT)
        for quantity, value in CAPACITANCES.items():
            values[quantity] = np.full(shape, value)
        arrays.update({f"{kind}.{quantity}": value for quantity, value in values.items()})
    return Table(SQUARE_GRID, arrays, {"corner": corner})


def square_devices():
    """A symmetric converter: tails of one finger, inputs of two, and a feedback inverter of one each."""
    rows = {"mp_tail": 1, "mn_tail": 1, "mp_ref": 2, "mn_ref": 2, "mp_sig": 2, "mn_sig": 2, "mp_inv": 1, "mn_inv": 1}
    devices = []
    for stage, name, kind, drain, gate, source, bulk in circuit.TOPOLOGY:
        if name in rows:
            devices.append(circuit.Device(name, stage, kind, drain, gate, source, bulk, 4.0 * rows[name], 0.15,
                                          rows[name]))
    return devices


@pytest.fixture
def square(tmp_path):
    square_table("tt_27c").save(characterise.table_path(tmp_path, "tt_27c"))
    return vi.Tables(tmp_path, "tt_27c", [4.0])


def test_square_law_point_against_a_hand_calculation(square):
    devices = square_devices()
    rest = vi.rest_voltage(square, devices, 1.8)
    # equal inverter devices switch at half the supply, each at 0.5 V of overdrive
    assert rest == pytest.approx(0.9, abs=1e-6)
    assert vi.rest_current(square, devices, rest) == pytest.approx(K * 0.25, rel=1e-3)

    voltages, biases = vi.solve(square, devices, 1.8, 0.9, 0.9, rest)
    # each tail runs at 0.5 V of overdrive and carries K * 0.25, split evenly over two inputs of two fingers:
    # 2 K vov^2 = K * 0.125, so vov = 0.25 V, vh = 0.9 + 0.4 + 0.25 and vl = 0.9 - 0.4 - 0.25
    assert voltages["vbias"] == pytest.approx(0.9, abs=1e-4)
    assert voltages["vh"] == pytest.approx(1.55, abs=1e-3)
    assert voltages["vl"] == pytest.approx(0.25, abs=1e-3)
    assert biases["mp_tail"].current == pytest.approx(0.25 * K, rel=1e-3)
    assert biases["mn_sig"].current == pytest.approx(0.125 * K, rel=1e-3)
    assert biases["mp_sig"].gm_id == pytest.approx(2 / 0.25, rel=0.01)
    assert biases["mn_tail"].gm_id == pytest.approx(2 / 0.5, rel=0.01)
    assert biases["mp_sig"].headroom == pytest.approx(1.55 - 0.9 - 0.25, abs=2e-3)
    assert biases["mn_ref"].overdrive == pytest.approx(0.25, abs=2e-3)

    assert vi.residual(square, devices, "cin", voltages) == pytest.approx(0.0, abs=1e-12)
    # with vh and vl held still by the loop, gm is both inputs' gm, 2 K vov per finger, in inverting sense
    # the output sits at vbias, so the converter carries no current at vth
    assert biases["mp_sig"].current == pytest.approx(biases["mn_sig"].current, rel=1e-6)
    point = vi.BiasPoint("tt_27c", 0.88, "trip", voltages, biases)
    response = vi.response(*vi.matrices(point, devices, square), [vi.GM_FREQUENCY])
    assert response["gm"][0].real == pytest.approx(-2 * (2 * 2 * K * 0.25), rel=0.01)


def test_output_current_counts_a_load_on_the_output(square):
    # an NMOS load on each output with its gate on vbias, in saturation, sinks K (vbias - 0.4)^2
    devices = square_devices() + [circuit.Device(name, "vi", "nfet", drain, "vbias", "vss", "vss", 4.0, 0.15, 1)
                                  for name, drain in (("mn_ref_load", "vbias"), ("mn_sig_load", "cin"))]
    # the output held below vbias, so that the load's share shows
    voltages, biases = vi.solve(square, devices, 1.8, 0.9, 0.9, 0.7)
    output = vi.residual(square, devices, "cin", voltages)
    load = biases["mn_sig_load"].current
    assert load == pytest.approx(K * (voltages["vbias"] - VT) ** 2, rel=1e-3)
    assert load > 0.1 * biases["mp_sig"].current
    assert output == pytest.approx(biases["mp_sig"].current - biases["mn_sig"].current - load, rel=1e-6, abs=0)


def capacitance_values(**given):
    values = {name: 0.0 for name in ("cjd", "cjs", "cjd2", "cgso", "cgdo", "cgbo") + characterise.CHARGES}
    values.update(given)
    return values


def test_junctions_split_into_diffusions_and_gate_edges():
    # the companion adds 0.4 fF for its second gate edge, so 40 % of a 1 fF junction grows with the finger
    # count: four fingers with two drain and three source diffusions give 1.2 + 1.6 and 1.8 + 1.6 fF
    device = circuit.Device("mn_sig", "vi", "nfet", "cin", "vin", "vl", "vss", 16.0, 0.15, 4)
    matrix = vi.capacitance_matrix(device, capacitance_values(cjd=1e-15, cjs=1e-15, cjd2=1.4e-15), False)
    assert matrix[0, 0] == pytest.approx(2.8e-15, rel=1e-9)
    assert matrix[0, 3] == pytest.approx(-2.8e-15, rel=1e-9)
    assert matrix[2, 2] == pytest.approx(3.4e-15, rel=1e-9)
    # with drain and source swapped, the source terminal carries the drain's junction
    swapped = vi.capacitance_matrix(device, capacitance_values(cjd=1e-15, cjs=1e-15, cjd2=1.4e-15), True)
    assert swapped[2, 2] == pytest.approx(2.8e-15, rel=1e-9)
    assert swapped[0, 0] == pytest.approx(3.4e-15, rel=1e-9)


def test_capacitance_matrix_keeps_the_intrinsic_part_whole_and_conserves_charge():
    # a saturated device: the drain charge follows the gate (qdg) while the gate hardly follows the drain
    values = capacitance_values(qgg=3e-15, qgd=-0.01e-15, qgs=-2.3e-15, qdg=-0.96e-15, qdd=0.0, qds=1.16e-15,
                                qsg=-1.44e-15, qsd=0.0, qss=1.9e-15, cgdo=0.9e-15, cgso=0.9e-15, cjd=1e-15,
                                cjs=1e-15, cjd2=1.2e-15)
    device = circuit.Device("mn_sig", "vi", "nfet", "cin", "vin", "vl", "vss", 4.0, 0.15, 1)
    matrix = vi.capacitance_matrix(device, values, False)
    assert np.allclose(matrix.sum(axis=0), 0.0, atol=1e-27)
    assert np.allclose(matrix.sum(axis=1), 0.0, atol=1e-27)
    # drain row, gate column: the intrinsic -0.96 fF and the -0.9 fF overlap
    assert matrix[0, 1] == pytest.approx(-1.86e-15, rel=1e-9)
    assert matrix[1, 0] == pytest.approx(-0.91e-15, rel=1e-9)


def test_hermite_current_follows_the_table_and_its_slope():
    table = square_table("tt_27c")
    vds = np.array(table.grid.vds)
    shape = table.arrays["nfet.id"].shape
    # a current 1 + vds - vds^2 / 4 (in mA) with its exact slope as gds, at every gate voltage
    table.arrays["nfet.id"] = np.broadcast_to((1 + vds - vds ** 2 / 4)[None, :, None, None], shape) * 1e-3
    table.arrays["nfet.gds"] = np.broadcast_to((1 - vds / 2)[None, :, None, None], shape) * 1e-3
    # the Hermite curve through exact values and slopes of a quadratic is the quadratic itself
    current, slope = table.current("nfet", 0.15, 0.9, 0.675, 0.0)
    assert current == pytest.approx((1 + 0.675 - 0.675 ** 2 / 4) * 1e-3, rel=1e-9)
    assert slope == pytest.approx((1 - 0.675 / 2) * 1e-3, rel=1e-9)
    # below the first point, the parabola through the origin with the value and slope at 0.1 V
    assert table.current("nfet", 0.15, 0.9, 0.0, 0.0) == (0.0, pytest.approx(1e-3 * (2 * 1.0975 / 0.1 - 0.95)))
    assert table.current("nfet", 0.15, 0.9, 0.1, 0.0)[0] == pytest.approx(1.0975e-3, rel=1e-9)
    with pytest.raises(characterise.GridError, match="vds"):
        table.current("nfet", 0.15, 0.9, 1.81, 0.0)
    with pytest.raises(characterise.GridError, match="vds"):
        table.current("nfet", 0.15, 0.9, -0.01, 0.0)
    with pytest.raises(characterise.GridError, match="vsb"):
        table.current("nfet", 0.15, 0.9, 0.5, 1.2)
    assert table.current("nfet", 0.15, 0.9, 0.5, 1.2, clamp=True)[0] > 0


def test_table_paths_keep_each_finger_width_apart(tmp_path):
    assert characterise.table_path(tmp_path, "ss_n40c") == tmp_path / "ss_n40c.npz"
    assert characterise.table_path(tmp_path, "ss_n40c", 8.0) == tmp_path / "w8um" / "ss_n40c.npz"


def test_missing_or_mismatched_tables_fail(tmp_path):
    with pytest.raises(ToolError, match="--finger-width 8"):
        vi.Tables(tmp_path, "tt_27c", [8.0])
    square_table("ss_n40c").save(characterise.table_path(tmp_path, "tt_27c"))
    with pytest.raises(ToolError, match="holds ss_n40c"):
        vi.Tables(tmp_path, "tt_27c", [4.0])


def test_a_device_of_another_finger_width_has_no_table(square):
    device = circuit.Device("mp_tail", "vi", "pfet", "vh", "vbias", "vdd", "vdd", 16.0, 0.15, 2)
    with pytest.raises(ToolError, match="8 um"):
        square.table(device)


def bias(headroom, current, name="mp_sig"):
    return vi.DeviceBias(name, "pfet", current, 0.9, 0.5, 0.0, 0.5 - headroom, 0.4, 1e-4, False)


def point(corner, vcm, state, headrooms, currents):
    devices = {name: bias(headrooms.get(name, 0.3), currents.get(name, 1e-4), name) for name in vi.DEVICES}
    return vi.BiasPoint(corner, vcm, state, {}, devices)


@pytest.mark.parametrize("headroom, current, flags", [
    (-0.001, 1e-4, ["triode mn_sig"]),
    (0.001, 1e-4, []),
    (0.3, 0.099e-4, ["under a tenth mn_sig"]),
    (0.3, 0.101e-4, []),
])
def test_headroom_flags_just_either_side_of_their_limits(headroom, current, flags):
    points = {("tt_27c", 0.9, "rest"): point("tt_27c", 0.9, "rest", {}, {}),
              ("ss_n40c", 0.6, "rest"): point("ss_n40c", 0.6, "rest", {"mn_sig": headroom}, {"mn_sig": current})}
    rows = {(row.corner, row.vcm): row for row in vi.headroom(points)}
    assert rows[("ss_n40c", 0.6)].flags == flags
    assert rows[("tt_27c", 0.9)].flags == []


@pytest.mark.parametrize("first, second", [(0.11, 0.12), (0.12, 0.11)])
def test_least_headroom_is_picked_in_either_order(first, second):
    points = {("tt_27c", 0.9, "rest"): point("tt_27c", 0.9, "rest", {"mp_ref": first, "mn_sig": second}, {})}
    row = vi.headroom(points)[0]
    assert row.least == pytest.approx(min(first, second), abs=1e-12)
    assert row.least_device == ("mp_ref" if first < second else "mn_sig")


def test_headroom_needs_the_nominal_point():
    with pytest.raises(ToolError, match="nominal"):
        vi.headroom({("ss_n40c", 0.6, "rest"): point("ss_n40c", 0.6, "rest", {}, {})})


@pytest.mark.parametrize("predicted, simulated, within", [
    (1.49, 1.0, True), (1.51, 1.0, False), (1.0, 1.49, True), (1.0, 1.51, False),
    (-1.49, -1.0, True), (-1.0, 1.0, False), (1.0, 0.0, False),
    (math.nan, math.nan, True), (math.nan, 1.0, False), (1.0, math.nan, False),
])
def test_comparison_holds_the_factor_and_the_sign(predicted, simulated, within):
    assert vi.Comparison("tt_27c", 0.9, "rest", "x", predicted, simulated).within is within


def test_zero_current_input_against_a_hand_calculation():
    # 10 uA at 20 mV below vth and -5 uA at vth cross zero two thirds of the way, 6.67 mV below vth
    cases = [vi.Case("tt_27c", 0.9, "rest", "equation", {"output_ua": 10.0}),
             vi.Case("tt_27c", 0.9, "trip", "equation", {"output_ua": -5.0})]
    vi.add_zero_current(cases)
    assert cases[1].figures["zero_current_mv"] == pytest.approx(-20 / 3, rel=1e-9)
    assert "zero_current_mv" not in cases[0].figures
    flat = [vi.Case("tt_27c", 0.9, "rest", "equation", {"output_ua": 1.0}),
            vi.Case("tt_27c", 0.9, "trip", "equation", {"output_ua": 1.0})]
    with pytest.raises(ToolError, match="does not move"):
        vi.add_zero_current(flat)


def test_comparison_needs_the_same_figures_in_both():
    equation = [vi.Case("tt_27c", 0.9, "rest", "equation", {"vh_v": 1.5, "vl_v": 0.1})]
    with pytest.raises(ToolError, match="vl_v"):
        vi.compare(equation, [vi.Case("tt_27c", 0.9, "rest", "simulation", {"vh_v": 1.5})])
    with pytest.raises(ToolError, match="no prediction"):
        vi.compare(equation, [vi.Case("ss_n40c", 0.9, "rest", "simulation", {"vh_v": 1.5, "vl_v": 0.1})])


def write_ac(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(repr(float(value)) for value in row) for row in rows) + "\n")
    return path


def test_ac_files_that_cannot_be_read_fail(tmp_path):
    sweep = vi.frequencies()
    good = [[frequency, 1.0, 0.0] for frequency in sweep]
    columns = vi.read_ac(write_ac(tmp_path / "good.txt", ["frequency", "a", "b"], good), ("a", "b"), "bench")
    assert len(columns["a"]) == len(sweep)
    with pytest.raises(ToolError, match="was not written"):
        vi.read_ac(tmp_path / "missing.txt", ("a",), "bench")
    with pytest.raises(ToolError, match="lacks b"):
        vi.read_ac(write_ac(tmp_path / "short.txt", ["frequency", "a"], [row[:2] for row in good]), ("a", "b"), "bench")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency a b\n1e6 1.0 nan\n")
    with pytest.raises(ToolError, match="not finite|not numeric"):
        vi.read_ac(garbled, ("a", "b"), "bench")
    (tmp_path / "text.txt").write_text("frequency a b\n1e6 one 0\n")
    with pytest.raises(ToolError, match="not numeric"):
        vi.read_ac(tmp_path / "text.txt", ("a", "b"), "bench")
    with pytest.raises(ToolError, match="does not sweep"):
        vi.read_ac(write_ac(tmp_path / "few.txt", ["frequency", "a", "b"], good[:-1]), ("a", "b"), "bench")


def test_a_bench_output_without_a_figure_fails(tmp_path):
    _, devices = circuit.load_sizes(SIZES)
    result = vi.simulate.Result("tt_27c_cm900", tmp_path, {"rest_v": 0.85, "comparator_rest_ua": 20.0}, "")
    with pytest.raises(ToolError, match="printed no rest_vh_v"):
        vi.measure(SPEC, SPEC.corner("tt_27c"), devices, 0.9, result)


def test_deck_holds_the_converter_alone_and_the_held_output():
    _, devices = circuit.load_sizes(SIZES)
    deck = vi.render(SPEC, SPEC.corner("ss_n40c"), devices, 0.6, "a title")
    lines = deck.splitlines()
    assert lines[0] == "* a title"
    assert lines[1].endswith("sky130.lib.spice ss")
    assert ".temp -40" in lines
    assert "Vth vth 0 dc 0.620000" in lines
    assert "alter vin dc = 0.600000" in lines and "alter vin dc = 0.620000" in lines
    assert "alter vhold dc = $&rest_v" in lines
    assert deck.count("\nac dec 20 1e+06 1e+10") == 4
    assert sum(line.startswith("Xmp_tail ") for line in lines) == 1
    # no driver or load in the converter's bench
    assert "mp_drv1" not in deck and "Cswitch" not in deck


def test_command_without_tables_fails(tmp_path, capsys):
    status = cli.main(["equations", "vi", str(ROOT / "specs/threshold_detector.yaml"), "--sizes", str(SIZES),
                       "--tables", str(tmp_path), "--corners", "tt_27c", "--work", str(tmp_path / "work"),
                       "--out", str(tmp_path / "vi.md")])
    assert status == 1
    assert "run neetrip characterise" in capsys.readouterr().err


# figures that miss the factor of 1.5, with both values from the run that listed them
MISSES = {
    ("tt_27c", 0.6, "trip", "cout_100mhz_ff"): "equation 0.62 fF against -0.0098 fF simulated: the output "
    "admittance's imaginary part crosses zero near 100 MHz, where the tail node's lag cancels the drain capacitance",
    ("tt_27c", 0.6, "rest", "mp_sig.overdrive_v"): "equation -7.2 mV against -4.1 mV simulated: the signal PMOS "
    "sits at its threshold there, so a 3 mV difference in vth is a factor of 1.8",
    ("tt_27c", 1.0, "trip", "gm_bandwidth_ghz"): "equation 3.47 GHz against beyond 10 GHz simulated: the "
    "transconductance dips to 0.707 of its low-frequency value near 3.5 GHz in the equations and to 0.710 in the bench",
    ("ff_85c", 0.6, "trip", "gm_bandwidth_ghz"): "equation beyond 10 GHz against 1.25 GHz simulated: the "
    "transconductance dips to 0.713 of its low-frequency value in the equations and to 0.690 in the bench near 2 GHz",
}


@pytest.fixture(scope="module")
def comparisons(vi_runs):
    return vi.compare(vi_runs.predicted, vi_runs.simulated)


@pytest.mark.parametrize("corner", vi.BENCH_CORNERS)
@pytest.mark.parametrize("vcm", vi.COMMON_MODES)
def test_equations_lie_within_their_factor_of_the_bench(comparisons, corner, vcm):
    chosen = [item for item in comparisons if (item.corner, item.vcm) == (corner, vcm)]
    # 50 figures in each state, the comparator's current at rest and the zero-current input at the trip point
    assert len(chosen) == 2 * 50 + 2
    missed = [f"{item.state} {item.name}: {item.predicted:.4g} against {item.simulated:.4g}" for item in chosen
              if not item.within and (item.corner, item.vcm, item.state, item.name) not in MISSES]
    assert not missed


@pytest.mark.parametrize("key", [pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=f"neetrip:equations:"
                                                                             f"vi_figures, {reason}"))
                                 for key, reason in MISSES.items()])
def test_listed_misses(comparisons, key):
    item = next(item for item in comparisons if (item.corner, item.vcm, item.state, item.name) == key)
    assert item.within, f"{item.predicted:.4g} against {item.simulated:.4g}"
