from concurrent.futures import ThreadPoolExecutor
import contextlib
import math
from pathlib import Path

import numpy as np
import pytest

from neetrip import characterise, circuit, cli, simulate
from neetrip.characterise import Grid, GridError, Table
from neetrip.errors import ToolError
from neetrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
with contextlib.chdir(ROOT):
    SPEC = load_spec("specs/threshold_detector.yaml")

# reduced grid: the points that the second simulations below need, and the 0.75 and 1.0 V body bias around 0.85 V
SMALL = Grid(lengths=(0.15, 0.5), vds=(0.45, 0.9), vsb=(0.0, 0.75, 1.0))
OMEGA = 2 * math.pi * 1e7

# every comparison sets abs=0, because pytest.approx's default absolute tolerance of 1e-12 would pass any capacitance


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    messages = []
    with ThreadPoolExecutor(max_workers=1) as executor:
        paths = characterise.run([SPEC.corner("tt_27c")], folder / "work", folder / "tables", SMALL,
                                 executor=executor, progress=messages.append)
    assert messages == ["  1/1 tt_27c"]
    return Table.load(paths[0])


def reference_deck(corner):
    """Operating points and AC currents of devices drawn apart from the tables' unit devices."""
    lines = [f"* second simulations of the characterisation at {corner.name}",
             f".lib {simulate.kit_library()} {corner.process}", f".temp {corner.temp:g}"]
    # name, kind, length, total width, fingers, |vgs|, |vds|, |vsb|
    devices = [("nm", "nfet", 0.15, 12.0, 3, 0.8, 0.9, 0.0),
               ("pm", "pfet", 0.5, 20.0, 5, 1.0, 0.45, 0.0),
               ("nb", "nfet", 0.15, 4.0, 1, 0.9, 0.9, 0.85),
               ("pb", "pfet", 0.15, 4.0, 1, 0.9, 0.9, 0.85),
               ("na", "nfet", 0.15, 4.0, 1, 0.9, 0.9, 0.0),
               ("pa", "pfet", 0.15, 4.0, 1, 0.9, 0.9, 0.0),
               ("nt", "nfet", 0.5, 4.0, 1, 1.8, 0.45, 0.0),
               ("pt", "pfet", 0.5, 4.0, 1, 1.8, 0.45, 0.0)]
    ac_devices = [row[0] for row in devices[4:]]
    for name, kind, length, width, fingers, vgs, vds, vsb in devices:
        sign = 1 if kind == "nfet" else -1
        lines += [f"vg{name} g{name} 0 dc {sign * vgs:g} ac 0", f"vd{name} d{name} 0 dc {sign * vds:g} ac 0",
                  f"vs{name} s{name} 0 dc 0 ac 0", f"vb{name} b{name} 0 dc {-sign * vsb:g} ac 0"]
        device = circuit.Device(name, "reference", kind, f"d{name}", f"g{name}", f"s{name}", f"b{name}",
                                width, length, fingers)
        lines.append(circuit.device_line(device))
    lines += [".control", "op"]
    for name, kind, *_ in devices[:4]:
        inner = f"@m.x{name}.m{circuit.MODELS[kind]}"
        lines.append(f"let id_{name} = abs(i(vd{name}))")
        lines += [f"let {key}_{name} = {inner}[{key}]" for key in ("gm", "gds", "gmbs", "vth")]
        lines.append(f"print id_{name} gm_{name} gds_{name} gmbs_{name} vth_{name}")
    # one terminal at a time carries the AC drive
    for terminal, measured in (("g", {"cgg": ("g", -1), "cdg": ("d", 1)}), ("d", {"cgd": ("g", 1), "cdd": ("d", -1)}),
                               ("s", {"cgs": ("g", 1)}), ("b", {"cdb": ("d", 1), "csb": ("s", 1)})):
        lines += [f"alter v{terminal}{name} ac=1" for name in ac_devices]
        lines.append("ac lin 1 1e7 1e7")
        for name in ac_devices:
            for quantity, (current, sign) in measured.items():
                lines.append(f"let {quantity}_{name} = {sign} * imag(i(v{current}{name})) / {OMEGA!r}")
                lines.append(f"print {quantity}_{name}")
        lines += [f"alter v{terminal}{name} ac=0" for name in ac_devices]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    return simulate.run_job(simulate.Job("reference", folder, reference_deck(SPEC.corner("tt_27c")))).figures


def test_table_point_scales_to_devices_of_other_widths(table, reference):
    # a table point is one 4 um finger, so a 3-finger nfet and a 5-finger pfet carry 3 and 5 times it
    for name, kind, length, fingers, vgs, vds in (("nm", "nfet", 0.15, 3, 0.8, 0.9), ("pm", "pfet", 0.5, 5, 1.0, 0.45)):
        for quantity, key in (("id", "id"), ("gm", "gm"), ("gds", "gds"), ("gmb", "gmbs")):
            expected = reference[f"{key}_{name}"]
            value = fingers * table.lookup(kind, quantity, length, vds, 0.0, vgs=vgs)
            assert value == pytest.approx(expected, rel=0.03, abs=0), (name, quantity)


def test_body_bias_of_085_volts_against_a_direct_simulation(table, reference):
    for name, kind in (("nb", "nfet"), ("pb", "pfet")):
        for quantity, key, tolerance in (("id", "id", 0.03), ("gm", "gm", 0.03), ("vth", "vth", 0.01)):
            expected = abs(reference[f"{key}_{name}"])
            value = table.lookup(kind, quantity, 0.15, 0.9, 0.85, vgs=0.9)
            assert value == pytest.approx(expected, rel=tolerance, abs=0), (name, quantity)
    # the body effect itself is seen, not a table read at zero bias
    assert table.lookup("nfet", "vth", 0.15, 0.9, 0.85, vgs=0.9) > table.lookup("nfet", "vth", 0.15, 0.9, 0.0, vgs=0.9) + 0.05


AC_POINTS = [("na", "nfet", 0.15, 0.9, 0.9), ("pa", "pfet", 0.15, 0.9, 0.9),
             ("nt", "nfet", 0.5, 1.8, 0.45), ("pt", "pfet", 0.5, 1.8, 0.45)]
CAPACITANCES = ("cgg", "cgd", "cdg", "cdd", "cgs", "cdb", "csb")

# The saturated pfet's gate-drain capacitance is the small difference of its overlap part (0.29 fF) and
# the intrinsic part (0.24 fF) that the model reports, and the table reads it 9.3 % under the AC value.
SATURATED_PFET_CGD = pytest.mark.xfail(strict=True, reason="neetrip:characterise:saturated_pfet_cgd, "
                                       "table 0.0551 fF against 0.0607 fF by AC at tt_27c")


@pytest.mark.parametrize("name, kind, length, vgs, vds, quantity", [
    pytest.param(*point, quantity, marks=SATURATED_PFET_CGD if (point[0], quantity) == ("pa", "cgd") else ())
    for point in AC_POINTS for quantity in CAPACITANCES])
def test_capacitances_against_an_ac_simulation(table, reference, name, kind, length, vgs, vds, quantity):
    expected = reference[f"{quantity}_{name}"]
    value = table.lookup(kind, quantity, length, vds, 0.0, vgs=vgs)
    assert expected > 0
    assert value == pytest.approx(expected, rel=0.06, abs=0)


def test_derived_quantities_against_a_hand_calculation():
    raw = {"i": np.array([-2e-4]), "gm": np.array([1.6e-3]), "gds": np.array([8e-5]), "gmbs": np.array([2e-4]),
           "vth": np.array([-0.7]), "vdsat": np.array([-0.15]), "cgg": np.array([3e-15]), "cgs": np.array([-2e-15]),
           "cgd": np.array([1e-17]), "cdg": np.array([-9.6e-16]), "cds": np.array([1.1e-15]), "csg": np.array([-1.4e-15]),
           "csd": np.array([0.0]), "css": np.array([1.9e-15]), "cdd": np.array([-1e-18]), "cdb": np.array([-2e-16]), "csb": np.array([-3e-16]),
           "cgso": np.array([1e-15]), "cgdo": np.array([0.9e-15]), "cgbo": np.array([0.0]),
           "capbd": np.array([1.8e-15]), "capbs": np.array([2.6e-15])}
    values = characterise.derive(raw, "pfet", 4.0)
    assert values["id"][0] == pytest.approx(2e-4, rel=1e-9, abs=0)
    assert values["gm_id"][0] == pytest.approx(8.0, rel=1e-9, abs=0)
    assert values["id_w"][0] == pytest.approx(5e-5, rel=1e-9, abs=0)
    assert values["gain"][0] == pytest.approx(20.0, rel=1e-9, abs=0)
    assert values["cgg"][0] == pytest.approx(4.9e-15, rel=1e-9, abs=0)
    assert values["cgs"][0] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert values["cgd"][0] == pytest.approx(0.89e-15, rel=1e-9, abs=0)
    assert values["cdg"][0] == pytest.approx(1.86e-15, rel=1e-9, abs=0)
    assert values["cjd"][0] == pytest.approx(1.8e-15, rel=1e-9, abs=0)
    assert values["cjs"][0] == pytest.approx(2.6e-15, rel=1e-9, abs=0)
    # the intrinsic charge derivatives are kept as the model gives them
    assert values["qdg"][0] == -9.6e-16 and values["qds"][0] == 1.1e-15 and values["qgs"][0] == -2e-15
    assert values["cdd"][0] == pytest.approx(2.699e-15, rel=1e-9, abs=0)
    assert values["cdb"][0] == pytest.approx(2.0e-15, rel=1e-9, abs=0)
    assert values["csb"][0] == pytest.approx(2.9e-15, rel=1e-9, abs=0)
    assert values["ft"][0] == pytest.approx(1.6e-3 / (2 * math.pi * 4.9e-15), rel=1e-9, abs=0)
    assert values["vth"][0] == pytest.approx(0.7, rel=1e-9, abs=0)


def test_derived_gm_id_is_void_where_no_current_flows():
    raw = {key: np.array([1e-9, 1e-9]) for key in characterise.OPERATING}
    raw["i"] = np.array([0.0, -1e-12])
    assert np.isnan(characterise.derive(raw, "nfet", 4.0)["gm_id"]).all()


def linear_table(grid=Grid(lengths=(0.15, 0.5), vds=(0.45, 0.9), vsb=(0.0, 1.0), vgs_stop=1.0, vgs_step=0.1)):
    """A table whose every quantity is a known linear function of length, vds, vsb and vgs."""
    length, vds, vsb, vgs = np.meshgrid(grid.lengths, grid.vds, grid.vsb, grid.vgs, indexing="ij")
    arrays = {}
    for kind in characterise.KINDS:
        for quantity in characterise.QUANTITIES:
            arrays[f"{kind}.{quantity}"] = 1.0 + 2.0 * length + 3.0 * vds + 5.0 * vsb + 7.0 * vgs
        # gm/ID falls from 20 to 10 over the sweep, so its inverse is vgs = (20 - gm/ID) / 10
        arrays[f"{kind}.gm_id"] = 20.0 - 10.0 * vgs + 0.0 * length
    return Table(grid, arrays, {"corner": "synthetic"})


def test_lookup_interpolates_linearly_off_the_grid():
    table = linear_table()
    value = table.lookup("nfet", "gm", 0.3, 0.6, 0.4, vgs=0.55)
    assert value == pytest.approx(1.0 + 2.0 * 0.3 + 3.0 * 0.6 + 5.0 * 0.4 + 7.0 * 0.55, rel=1e-9, abs=0)
    # at a grid point the stored value comes back
    assert table.lookup("pfet", "cgg", 0.5, 0.9, 1.0, vgs=1.0) == pytest.approx(1.0 + 1.0 + 2.7 + 5.0 + 7.0, rel=1e-9, abs=0)


def test_lookup_at_a_gm_id():
    table = linear_table()
    assert table.lookup("nfet", "vgs", 0.15, 0.45, 0.0, gm_id=14.5) == pytest.approx(0.55, rel=1e-9, abs=0)
    expected = 1.0 + 2.0 * 0.15 + 3.0 * 0.45 + 7.0 * 0.55
    assert table.lookup("nfet", "id", 0.15, 0.45, 0.0, gm_id=14.5) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("arguments, words", [
    (("nfet", "id", 0.14, 0.45, 0.0), "length"),
    (("nfet", "id", 0.6, 0.45, 0.0), "length"),
    (("nfet", "id", 0.15, 0.4, 0.0), "vds"),
    (("nfet", "id", 0.15, 0.95, 0.0), "vds"),
    (("nfet", "id", 0.15, 0.45, -0.01), "vsb"),
    (("nfet", "id", 0.15, 0.45, 1.01), "vsb"),
    (("nfet", "fmax", 0.15, 0.45, 0.0), "no quantity"),
    (("nokit", "id", 0.15, 0.45, 0.0), "no device type"),
])
def test_lookup_outside_the_grid_is_refused(arguments, words):
    with pytest.raises(GridError, match=words):
        linear_table().lookup(*arguments, vgs=0.5)


def test_lookup_needs_one_of_vgs_and_gm_id():
    table = linear_table()
    with pytest.raises(GridError, match="vgs"):
        table.lookup("nfet", "id", 0.15, 0.45, 0.0, vgs=1.01)
    with pytest.raises(GridError, match="vgs"):
        table.lookup("nfet", "id", 0.15, 0.45, 0.0, vgs=-0.01)
    with pytest.raises(GridError, match="exactly one"):
        table.lookup("nfet", "id", 0.15, 0.45, 0.0)
    with pytest.raises(GridError, match="exactly one"):
        table.lookup("nfet", "id", 0.15, 0.45, 0.0, vgs=0.5, gm_id=12)
    with pytest.raises(GridError, match="gm/ID"):
        table.lookup("nfet", "id", 0.15, 0.45, 0.0, gm_id=20.01)
    with pytest.raises(GridError, match="gm/ID"):
        table.lookup("nfet", "id", 0.15, 0.45, 0.0, gm_id=9.99)


@pytest.mark.parametrize("low_hump, high_hump", [(30.0, 15.0), (15.0, 30.0)])
def test_strong_side_starts_at_the_hump_nearest_the_top(low_hump, high_hump):
    # two humps in either order: the side always begins at the one at the higher gate voltage
    ratio = np.array([5.0, low_hump, 10.0, high_hump, 8.0, 4.0, 2.0])
    assert characterise.strong_side(ratio) == 3
    assert characterise.strong_side(np.array([np.nan, 3.0, 2.0, 1.0])) == 1
    assert characterise.strong_side(np.array([1.0, 2.0, 3.0])) == 2


def test_table_round_trip_and_broken_files(tmp_path):
    table = linear_table()
    table.save(tmp_path / "t.npz")
    again = Table.load(tmp_path / "t.npz")
    assert again.grid == table.grid
    assert again.provenance == {"corner": "synthetic"}
    assert np.array_equal(again.arrays["pfet.ft"], table.arrays["pfet.ft"])
    with pytest.raises(ToolError, match="no table"):
        Table.load(tmp_path / "missing.npz")
    (tmp_path / "garbled.npz").write_text("id gm\n1 2\n")
    with pytest.raises(ToolError, match="not a neetrip table"):
        Table.load(tmp_path / "garbled.npz")
    arrays = dict(table.arrays)
    del arrays["nfet.cdd"]
    Table(table.grid, arrays, {}).save(tmp_path / "short.npz")
    with pytest.raises(ToolError, match="lacks"):
        Table.load(tmp_path / "short.npz")


def write_sweep(path, lines):
    path.write_text(" v-sweep i(vn150) @m[gm]\n" + "\n".join(lines) + "\n")
    return path


def test_sweep_file_lines_that_cannot_be_read_fail(tmp_path):
    vgs = np.array([0.0, 0.01])
    names = ["i(vn150)", "@m[gm]"]
    good = write_sweep(tmp_path / "good.txt", ["0 1e-12 2e-11", "0.01 2e-12 4e-11"])
    assert characterise.read_sweep(good, names, vgs, "tt_27c")["@m[gm]"][1] == pytest.approx(4e-11, rel=1e-9, abs=0)
    cases = {
        "not numeric": ["0 1e-12 2e-11", "0.01 2e-12 garbled"],
        "fields": ["0 1e-12 2e-11", "0.01 2e-12"],
        "finite": ["0 1e-12 2e-11", "0.01 nan 4e-11"],
        "does not sweep": ["0 1e-12 2e-11"],
    }
    for words, lines in cases.items():
        with pytest.raises(ToolError, match=f"tt_27c: .*{words}"):
            characterise.read_sweep(write_sweep(tmp_path / "bad.txt", lines), names, vgs, "tt_27c")
    with pytest.raises(ToolError, match="lacks @m\\[gds\\]"):
        characterise.read_sweep(good, names + ["@m[gds]"], vgs, "tt_27c")
    with pytest.raises(ToolError, match="tt_27c: the sweep file"):
        characterise.read_sweep(tmp_path / "absent.txt", names, vgs, "tt_27c")


def test_deck_names_its_corner_and_loads_the_models_once():
    deck = characterise.render(SPEC.corner("sf_n40c"), SMALL)
    assert deck.startswith("* nfet_01v8 and pfet_01v8 at sf_n40c")
    assert deck.count(".lib ") == 1 and " sf\n" in deck and ".temp -40\n" in deck
    assert deck.count("dc vgs 0 1.8 0.01") == len(SMALL.vds) * len(SMALL.vsb)
    # every device has its own drain ammeter and area and perimeter set
    for kind in characterise.KINDS:
        for length in SMALL.lengths:
            name = characterise.device_name(kind, length)
            assert f"\nV{name} " in deck
            line = next(line for line in deck.splitlines() if line.startswith(f"X{name} "))
            assert "w=4 " in line and "nf=1 " in line and "ad=" in line and "ps=" in line


def test_deck_of_several_widths_keeps_each_width_apart():
    deck = characterise.render(SPEC.corner("tt_27c"), SMALL, widths=[0.42, 4.0])
    assert deck.count(".lib ") == 1
    assert "0.42, 4 um fingers" in deck.splitlines()[0]
    for width, suffix in ((0.42, "_w0p42"), (4.0, "_w4")):
        for kind in characterise.KINDS:
            for length in SMALL.lengths:
                name = characterise.device_name(kind, length, suffix)
                line = next(line for line in deck.splitlines() if line.startswith(f"X{name} "))
                assert f"w={width:g} " in line
                assert f"\nsave {' '.join(characterise.columns(kind, length, suffix))} " in deck
        assert deck.count(f"wrdata sweep_d0_b0{suffix}.txt v(ds) v(sb) ") == 1
    assert deck.count("dc vgs 0 1.8 0.01") == len(SMALL.vds) * len(SMALL.vsb)


@pytest.mark.parametrize("widths, words", [([], "at least one"), ([4.0, 2.0, 4.0], "named twice")])
def test_deck_of_no_width_or_a_width_named_twice_is_refused(widths, words):
    with pytest.raises(GridError, match=words):
        characterise.render(SPEC.corner("tt_27c"), SMALL, widths=widths)


def test_a_run_that_fails_names_its_corner(tmp_path):
    with pytest.raises(ToolError, match="tt_27c"):
        characterise.run([SPEC.corner("tt_27c")], tmp_path / "work", tmp_path / "tables", SMALL,
                         workers=1, progress=None, section="nokit")
    assert not (tmp_path / "tables").exists()


def test_missing_ngspice_fails_before_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        characterise.run([SPEC.corner("tt_27c")], tmp_path / "work", tmp_path / "tables", SMALL, progress=None)


def test_grid_must_be_drawable():
    with pytest.raises(circuit.SizesError, match="finger width"):
        characterise.check_grid(Grid(finger_width=0.3))
    with pytest.raises(GridError, match="vsb"):
        characterise.check_grid(Grid(vsb=(0.5, 0.0)))


def test_plots_are_written(table, tmp_path):
    paths = characterise.plot(table, tmp_path)
    assert [path.name for path in paths] == ["tt_27c_gm_id_density.png", "tt_27c_transit_frequency.png",
                                             "tt_27c_intrinsic_gain.png"]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in paths)


def test_command_refuses_an_unknown_corner(capsys):
    with contextlib.chdir(ROOT):
        assert cli.main(["characterise", "specs/threshold_detector.yaml", "--corners", "nokit_27c"]) == 1
    assert "nokit_27c" in capsys.readouterr().err


def test_an_operating_point_that_does_not_vary_fails(tmp_path):
    grid = Grid(lengths=(0.15, 0.5), vds=(0.45, 0.9), vsb=(0.0, 1.0), vgs_stop=0.02, vgs_step=0.01)
    suffix = characterise.width_suffix(4.5)
    names = characterise.BIAS + [name for kind in characterise.KINDS for length in grid.lengths
                                 for name in characterise.columns(kind, length, suffix)
                                 + [characterise.pair_column(kind, length, suffix)]]
    for i, vds in enumerate(grid.vds):
        for j, vsb in enumerate(grid.vsb):
            rows = [" ".join(["%g" % vgs, "%g" % vds, "%g" % vsb] + ["%g" % (1e-6 * (1 + vgs))] * (len(names) - 2))
                    for vgs in grid.vgs]
            (tmp_path / characterise.sweep_file(i, j, suffix)).write_text(" v-sweep " + " ".join(names) + "\n"
                                                                          + "\n".join(rows) + "\n")
    characterise.collect(tmp_path, grid, "tt_27c", suffix)
    column = names.index(characterise.columns("pfet", 0.5, suffix)[1]) + 1
    path = tmp_path / characterise.sweep_file(1, 1, suffix)
    lines = path.read_text().splitlines()
    lines[1:] = [" ".join(words[:column] + ["3e-4"] + words[column + 1:]) for words in map(str.split, lines[1:])]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match="tt_27c: pfet gm of the 0.5 um device in sweep_d1_b1_w4p5.txt does not vary"):
        characterise.collect(tmp_path, grid, "tt_27c", suffix)


def test_a_sweep_at_the_wrong_bias_fails(tmp_path):
    grid = Grid(lengths=(0.15, 0.5), vds=(0.45, 0.9), vsb=(0.0, 1.0), vgs_stop=0.02, vgs_step=0.01)
    names = characterise.BIAS + [name for kind in characterise.KINDS for length in grid.lengths
                                 for name in characterise.columns(kind, length) + [characterise.pair_column(kind, length)]]
    for i, vds in enumerate(grid.vds):
        for j, vsb in enumerate(grid.vsb):
            # the second file of the drain sweep claims the first file's drain voltage
            shown = grid.vds[0] if (i, j) == (1, 0) else vds
            rows = [" ".join(["%g" % vgs, "%g" % shown, "%g" % vsb] + ["1e-6"] * (len(names) - 2))
                    for vgs in grid.vgs]
            (tmp_path / characterise.sweep_file(i, j)).write_text(" v-sweep " + " ".join(names) + "\n"
                                                                  + "\n".join(rows) + "\n")
    with pytest.raises(ToolError, match="tt_27c: sweep_d1_b0.txt holds v\\(ds\\) at 0.45 V, not 0.9 V"):
        characterise.collect(tmp_path, grid, "tt_27c")
