import dataclasses

import pytest

from neetrip import load, spec

SPEC = spec.load_spec("specs/threshold_detector.yaml")


def with_sections(count):
    return dataclasses.replace(SPEC.load, trace=dataclasses.replace(SPEC.load.trace, sections=count))


def test_ladder_against_a_hand_calculation():
    # pytest.approx would add an absolute tolerance of 1e-12, a whole picofarad, so each comparison sets abs=0
    # w/h = 7.04: effective permittivity 3.573, Z0 = 20.2 ohm, so 0.311 pF/mm and 0.127 nH/mm;
    # skin depth at 1 GHz is 2.11 um, so 4 mm of a 25 um strip is 1.33 ohm
    model = load.ladder(SPEC.load)
    assert model.sections == 4
    assert model.trace_c == pytest.approx(4 * 0.311e-12, rel=0.02, abs=0)
    assert model.trace_l == pytest.approx(4 * 0.127e-9, rel=0.02, abs=0)
    assert model.trace_r == pytest.approx(1.33, rel=0.02, abs=0)
    assert model.trace_c + model.switch_c == pytest.approx(3.75e-12, rel=0.02, abs=0)
    assert model.trace_l + model.bond_h == pytest.approx(1.5e-9, rel=0.02, abs=0)


def test_more_sections_keep_the_totals():
    four, eight = load.ladder(SPEC.load), load.ladder(with_sections(8))
    assert eight.trace_c == pytest.approx(four.trace_c, rel=1e-9, abs=0)
    assert eight.trace_l == pytest.approx(four.trace_l, rel=1e-9, abs=0)
    assert eight.section_c == pytest.approx(four.section_c / 2, rel=1e-9, abs=0)


def test_three_sections_are_refused():
    with pytest.raises(ValueError, match="at least four sections"):
        load.ladder(with_sections(3))


def test_spice_lines_chain_every_section():
    lines = load.spice_lines(load.ladder(SPEC.load))
    assert lines[0].startswith("Lbond out trace0 ")
    assert sum(line.startswith("Ctrace") for line in lines) == 4
    assert lines[-1] == "Cswitch load 0 2.5e-12"
    assert any(line.startswith("Ltrace4 trace3r load ") for line in lines)
