from pathlib import Path

from neetrip import size

ROOT = Path(__file__).resolve().parents[1]


def test_committed_sizes_carry_their_confirmation_record():
    record = size.check_record(ROOT / "designs/threshold_detector/sizes.yaml")
    assert record["corners"] and record["figures"]["schematic"]
