import pytest

from neetrip import ledger
from neetrip.errors import MeasureError

ROWS = [
    ("mc_design_sf_n40c_seed12", 20.5, "/t/campaign0/detector_benches/mc_design_sf_n40c_seed12"),
    ("mc_design_tt_27c_seed3", 4.5, "/t/campaign0/detector_benches/mc_design_tt_27c_seed3"),
    ("schematic_ss_n40c_delay_20mv_600mhz", 4.0, "/t/campaign0/detector_benches/schematic_ss_n40c"),
    ("tt_n40c", 5.0, "/t/campaign0/work4.5/tt_n40c"),
    ("ff_85c_impedance", 3.0, "build/check/comparator/ff_85c_impedance"),
]


@pytest.mark.parametrize("name, folder, key", [
    ("mc_half_pair_sf_n40c_seed40", "/t/campaign0/detector_benches/x", "detector_benches/mc_half_pair"),
    ("schematic_fs_85c_delay_200mv_1ghz", "/t/campaign0/detector_benches/x", "detector_benches/schematic_delay"),
    ("trip_ss_27c", "/t/campaign0/detector_benches/x", "detector_benches/trip"),
    ("sf_n40c", "/t/campaign0/work2/sf_n40c", "work/corner"),
    ("tt_27c_stability", "build/check/comparator/tt_27c_stability", "comparator/stability"),
])
def test_group_drops_corner_seed_and_case(name, folder, key):
    assert ledger.group(name, folder) == key


def test_summary_sums_by_group_largest_first_in_either_order(tmp_path):
    for rows in (ROWS, ROWS[::-1]):
        found = ledger.summary(rows)
        assert found[0] == ("detector_benches/mc_design", 2, 25.0)
        assert [key for key, _, _ in found] == ["detector_benches/mc_design", "work/corner",
                                                "detector_benches/schematic_delay", "comparator/impedance"]


def test_file_round_trip(tmp_path):
    path = tmp_path / "runs.tsv"
    path.write_text("".join(f"{name}\t{cpu:.3f}\t{folder}\n" for name, cpu, folder in ROWS))
    assert ledger.read(path) == ROWS
    assert ledger.main([str(path)]) == 0


@pytest.mark.parametrize("text", ["", "tt_27c\t1.0\n", "tt_27c\tfast\t/t/x\n", "tt_27c\t-1\t/t/x\n", "\t1.0\t/t/x\n"])
def test_garbled_or_empty_ledger_fails(tmp_path, text):
    path = tmp_path / "runs.tsv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        ledger.read(path)
    assert ledger.main([str(path)]) == 1


def test_missing_ledger_fails(tmp_path):
    assert ledger.main([str(tmp_path / "none.tsv")]) == 1
