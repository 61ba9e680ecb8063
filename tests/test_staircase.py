import contextlib
from pathlib import Path

import pytest

from neetrip import benches, circuit, simulate
from neetrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "threshold_detector" / "sizes.yaml"

with contextlib.chdir(ROOT):
    SPEC = load_spec("specs/threshold_detector.yaml")

DC_SWEEPS = """\
.control
save vin out
dc vin {low} {high} 0.001
meas dc coarse when v(out)=0.9 cross=1
let low = coarse - 0.001
let high = coarse + 0.001
dc vin $&low $&high 5e-05
meas dc rising when v(out)=0.9 cross=1
print rising
dc vin {high} {low} -0.001
meas dc coarse when v(out)=0.9 cross=1
let low = coarse - 0.001
let high = coarse + 0.001
dc vin $&high $&low -5e-05
meas dc falling when v(out)=0.9 cross=1
print falling
quit
.endc
.end
"""


def header(corner, netlist):
    return (f"* trip point of the schematic at {corner.name}\n"
            f".lib {simulate.kit_library()} {corner.process}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"
            f".include {netlist}\n")


@pytest.mark.parametrize("corner_name", ["tt_27c", "sf_n40c"])
def test_staircase_trip_against_a_dc_sweep(tmp_path, corner_name):
    corner = SPEC.corner(corner_name)
    _, devices = circuit.load_sizes(SIZES)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(circuit.write_netlist(SIZES, devices))

    # the offset bench as the sign-off runs it, on the schematic
    deck = benches.render(SPEC, "offset")
    body = deck[deck.index("\n") + 1:]
    stair = simulate.run_job(simulate.Job("staircase", tmp_path / "staircase", header(corner, netlist) + body))

    # the same circuit swept by DC analysis
    _, vth = benches.threshold(SPEC)
    circuit_lines = [line for line in body.splitlines() if line.startswith(("Vdd", "Vss", "Vth", "Xdut"))]
    swept = header(corner, netlist) + "\n".join(circuit_lines) + "\nVin vin 0 dc 0.9\n"
    swept += DC_SWEEPS.format(low=f"{vth - benches.SPAN:.4f}", high=f"{vth + benches.SPAN:.4f}")
    dc = simulate.run_job(simulate.Job("dc", tmp_path / "dc", swept))

    offset = ((dc.figures["rising"] + dc.figures["falling"]) / 2 - vth) * 1e3
    assert stair.figures["offset_mv"] == pytest.approx(offset, abs=SPEC.conditions.offset_sweep.fine_step_mv)
