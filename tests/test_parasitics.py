import contextlib
import math
from pathlib import Path

import numpy as np
import pytest

from neetrip import cli, parasitics, simulate
from neetrip.errors import ToolError
from neetrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "parasitics"
SPEC_PATH = ROOT / "specs" / "threshold_detector.yaml"
with contextlib.chdir(ROOT):
    SPEC = load_spec(SPEC_PATH)
OMEGA = 2 * math.pi * 1e7
FEMTO = 1e-15

# every comparison sets abs=0, because pytest.approx's default absolute tolerance of 1e-12 would pass any capacitance


def rows_of(extracted, schematic="schematic.spice"):
    rows, supplies = parasitics.net_rows(parasitics.read_netlist(extracted),
                                         parasitics.read_netlist(CASES / schematic))
    return {row.net: row for row in rows}, {supply.net: supply for supply in supplies}


def test_hand_made_case():
    rows, supplies = rows_of(CASES / "extracted.spice")
    assert list(rows) == ["vin", "vth", "out"]
    expected = {
        # to vss, to vdd, couplings, inside, resistors, largest resistance and its terminals
        "vin": (1.3, 0.5, {"out": 3.5}, 0.0, 5, 85.0, ("vin", "vin__t1")),
        "vth": (0.4, 0.0, {"out": 0.7}, 0.0, 0, 0.0, ("vth",)),
        "out": (0.6, 1.2, {"vin": 3.5, "vth": 0.7}, 0.3, 5, 175.0, ("out__t0", "out__t1")),
    }
    for net, (to_vss, to_vdd, couplings, inside, resistors, resistance, between) in expected.items():
        row = rows[net]
        assert row.to_vss == pytest.approx(to_vss * FEMTO, rel=1e-9, abs=0), net
        assert row.to_vdd == pytest.approx(to_vdd * FEMTO, rel=1e-9, abs=0), net
        assert row.couplings.keys() == couplings.keys(), net
        for other, value in couplings.items():
            assert row.couplings[other] == pytest.approx(value * FEMTO, rel=1e-9, abs=0), (net, other)
        assert row.inside == pytest.approx(inside * FEMTO, rel=1e-9, abs=0), net
        assert row.resistors == resistors, net
        assert row.resistance == pytest.approx(resistance, rel=1e-9, abs=0), net
        assert row.between == between, net
    assert rows["out"].wiring == pytest.approx(6.0 * FEMTO, rel=1e-9, abs=0)
    assert rows["vin"].wiring == pytest.approx(5.3 * FEMTO, rel=1e-9, abs=0)
    assert [(supply.resistors, supply.fragments) for supply in supplies.values()] == [(2, 3), (1, 2)]
    assert list(supplies) == ["vdd", "vss"]


def reversed_case(tmp_path):
    """The hand-made case with its element lines in the opposite order and the two nodes of each swapped."""
    lines = (CASES / "extracted.spice").read_text().splitlines()
    head = [line for line in lines if line.startswith(("*", ".subckt"))]
    elements = [line.split() for line in lines if line[:1] in ("R", "C", "X")]
    turned = []
    for words in reversed(elements):
        if words[0][0] in "RC":
            words = [words[0], words[2], words[1], words[3]]
        turned.append(" ".join(words))
    path = tmp_path / "reversed.spice"
    path.write_text("\n".join(head + turned + [".ends"]) + "\n")
    return path


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_largest_picked_in_either_order(tmp_path, order):
    path = CASES / "extracted.spice" if order == "as written" else reversed_case(tmp_path)
    rows, _ = rows_of(path)
    # vin: 85 ohm from the port to t1 against 80 ohm from t0 to t1; out: 175 ohm from t0 to t1 against 150 and 25
    assert rows["vin"].resistance == pytest.approx(85.0, rel=1e-9, abs=0)
    assert rows["vin"].between == ("vin", "vin__t1")
    assert rows["out"].resistance == pytest.approx(175.0, rel=1e-9, abs=0)
    assert rows["out"].between == ("out__t0", "out__t1")
    assert [net for net, _ in rows["out"].largest_couplings()] == ["vin", "vth"]
    assert [net for net, _ in rows["out"].largest_couplings(1)] == ["vin"]


def test_effective_resistance_of_a_star_in_both_orders():
    # arms of 10, 20 and 35 ohm: 30, 45 and 55 ohm between the terminals
    arms = [("p", 10.0), ("q", 20.0), ("r", 35.0)]
    for order in (arms, arms[::-1]):
        resistors = [parasitics.Element(f"r{name}", "n__c", f"n__{name}", value) for name, value in order]
        nodes = ["n__c"] + [f"n__{name}" for name, _ in order]
        value, between = parasitics.largest_resistance("n", nodes, resistors, {"n__p", "n__q", "n__r"})
        assert value == pytest.approx(55.0, rel=1e-9, abs=0)
        assert between == ("n__q", "n__r")


@pytest.mark.parametrize("case, words", [
    ("absent.spice", "no netlist"),
    ("garbled.spice", "garbled.spice line 24 cannot be read: 'Cw3 vin__n0 out__n1'"),
    ("unknown_net.spice", "node vbias__n0 belongs to net vbias, which the schematic does not hold"),
    ("across_nets.spice", "resistor rw3 joins net vin to net out"),
    ("floating.spice", r"net out falls apart, 1 of its 5 fragments \(out__t1\)"),
])
def test_broken_extracted_netlists_fail(case, words):
    with pytest.raises(ToolError, match=words):
        rows_of(CASES / case)


@pytest.mark.parametrize("old, new, words", [
    ("Rw4 vin__n1 vin__t1 40", "Rw4 vin__n1 vin__t1 forty", "'forty' is not a value"),
    ("Rw4 vin__n1 vin__t1 40", "Rw4 vin__n1 vin__t1 -40", "resistor rw4 has -40 ohm"),
    ("Rw4 vin__n1 vin__t1 40", "Rw4 vin__n1 vin__n1 40", "joins vin__n1 to itself"),
    ("Rw4 vin__n1 vin__t1 40", "Lw4 vin__n1 vin__t1 4n", "cannot be read"),
    ("Cw1 vin vdd 0.5f", "Cw1 vin vdd 0.5x", "'0.5x' is not a value"),
    ("sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1", "nokit_nfet w=1", "is not a transistor"),
    (".ends threshold_detector", "", "has no .ends"),
    (".ends threshold_detector", ".ends\nRw13 vin vin__n0 5", "outside the subcircuit"),
    (".subckt threshold_detector vin vth out vdd vss", ".subckt threshold_detector vin vth out vdd",
     "is not the schematic's"),
])
def test_lines_that_cannot_be_read_fail(tmp_path, old, new, words):
    text = (CASES / "extracted.spice").read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ToolError, match=words):
        rows_of(path)


def test_a_schematic_net_missing_from_the_extraction_fails(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text((CASES / "schematic.spice").read_text().replace("Xmn2 vss vth", "Xmn2 vss spare"))
    extracted = parasitics.read_netlist(CASES / "extracted.spice")
    with pytest.raises(ToolError, match="net spare of the schematic is not in the extracted netlist"):
        parasitics.net_rows(extracted, parasitics.read_netlist(path))


def test_terminal_sums_against_a_hand_calculation():
    raw = {key: np.float64(0.0) for key in parasitics.OPERATING}
    raw.update(i=np.float64(1e-4), gm=np.float64(1e-3), gds=np.float64(1e-5), cgg=np.float64(3.0e-15),
               cdd=np.float64(0.2e-15), css=np.float64(2.5e-15), cgso=np.float64(1.0e-15),
               cgdo=np.float64(0.9e-15), cgbo=np.float64(0.05e-15), capbd=np.float64(1.8e-15),
               capbs=np.float64(2.6e-15))
    values = parasitics.terminal_capacitances(raw, "nfet", 4.0)
    assert values["gate"] == pytest.approx(4.95e-15, rel=1e-9, abs=0)
    assert values["drain"] == pytest.approx(2.9e-15, rel=1e-9, abs=0)
    assert values["source"] == pytest.approx(6.1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("line, words", [
    ("Xmn1 bias bias vss vss", "xmn1 has two terminals on net bias"),
    ("Xmn1 vdd vdd vss bias", "xmn1 has its bulk on signal net bias"),
])
def test_terminals_that_the_sums_do_not_cover_are_refused(tmp_path, line, words):
    path = tmp_path / "diode.spice"
    path.write_text((CASES / "diode.spice").read_text().replace("Xmn1 bias bias vss vss", line))
    with pytest.raises(ToolError, match=words):
        parasitics.device_capacitance(parasitics.read_netlist(path), path, SPEC.corner("tt_27c"),
                                      {"vdd": 1.8, "vss": 0.0}, tmp_path / "run")
    assert not (tmp_path / "run").exists()


TINY_BIAS = {"a": 0.8, "y": 0.7, "z": 1.5, "vdd": 1.8, "vss": 0.0}


def tiny_reference_deck(corner):
    """AC currents of the tiny circuit, each node driven at 10 MHz in turn with the others held."""
    lines = [f"* device capacitance of the tiny circuit by AC at {corner.name}",
             f".lib {simulate.kit_library()} {corner.process}", f".temp {corner.temp:g}",
             f".include {CASES / 'tiny.spice'}"]
    lines += [f"v{node} {node} 0 dc {volts:g} ac 0" for node, volts in TINY_BIAS.items()]
    lines += ["Xdut a y z vdd vss tiny", ".control"]
    for node in ("a", "y", "z"):
        lines += [f"alter v{node} ac=1", "ac lin 1 1e7 1e7",
                  f"let c_{node} = -imag(i(v{node})) / {OMEGA!r}", f"print c_{node}", f"alter v{node} ac=0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_device_capacitance_against_an_ac_simulation(tmp_path):
    corner = SPEC.corner("tt_27c")
    schematic = parasitics.read_netlist(CASES / "tiny.spice")
    values = parasitics.device_capacitance(schematic, CASES / "tiny.spice", corner, TINY_BIAS, tmp_path / "op")
    reference = simulate.run_job(simulate.Job("reference", tmp_path / "ac", tiny_reference_deck(corner))).figures
    # at 2 % leaving out cgso, cgdo, capbd or capbs fails at one node at least (cgbo is near 1e-20 F here)
    for node in ("a", "y", "z"):
        assert reference[f"c_{node}"] > 1e-15
        assert values[node] == pytest.approx(reference[f"c_{node}"], rel=0.02, abs=0), node


def test_command_on_the_hand_made_case(tmp_path, capsys):
    out = tmp_path / "parasitics.md"
    assert cli.main(["parasitics", str(SPEC_PATH), "--extracted", str(CASES / "extracted.spice"),
                     "--schematic", str(CASES / "schematic.spice"), "--work", str(tmp_path / "work"),
                     "--out", str(out)]) == 0
    text = out.read_text()
    assert text in capsys.readouterr().out
    assert "| vin | 1.3 | 0.5 | 3.5 | 5.3 |" in text
    assert "| out | 0.6 | 1.2 | 4.2 | 6.0 |" in text
    assert "| 5 | 175.0 | vin 3.5 fF, vth 0.7 fF |" in text
    assert "| vth | 0.4 | 0.0 | 0.7 | 1.1 |" in text and "| 0 | 0.0 | out 0.7 fF |" in text
    assert "left out of every sum: out 0.3 fF." in text
    assert "vdd: 2 resistors over 3 fragment nodes." in text
    assert "vss: 1 resistor over 2 fragment nodes." in text
    assert "tt_27c (vdd 1.8 V, vth 0.92 V, vin 0.9 V" in text
    # the device column holds the inverter's gates on vin and one gate on vth, all above 1 fF
    row = next(line for line in text.splitlines() if line.startswith("| vth |"))
    assert float(row.split("|")[6]) > 1.0


def test_command_fails_with_a_message(tmp_path, capsys):
    assert cli.main(["parasitics", str(SPEC_PATH), "--extracted", str(tmp_path / "absent.spice"),
                     "--schematic", str(CASES / "schematic.spice"), "--work", str(tmp_path / "work"),
                     "--out", str(tmp_path / "parasitics.md")]) == 1
    assert f"neetrip: no netlist {tmp_path / 'absent.spice'}" in capsys.readouterr().err
    assert not (tmp_path / "parasitics.md").exists()


# what-if copies of the hand-made case

def what_if(tmp_path, **edits):
    out = tmp_path / "what_if.spice"
    counts = parasitics.what_if(CASES / "extracted.spice", CASES / "schematic.spice", parasitics.Edits(**edits), out)
    return counts, parasitics.read_netlist(out)


def test_what_if_shorts_a_net_and_drops_a_pair(tmp_path):
    counts, netlist = what_if(tmp_path, short=frozenset({"vin"}), drop_pairs=frozenset({frozenset({"vin", "out"})}))
    assert counts == (5, 2)
    values = {resistor.name: resistor.value for resistor in netlist.resistors}
    assert [values[f"rw{index}"] for index in range(5)] == [1e-3] * 5
    assert values["rw5"] == 100.0 and values["rw12"] == 1.0
    names = {capacitor.name for capacitor in netlist.capacitors}
    assert "cw3" not in names and "cw4" not in names and "cw0" in names
    # the copy still reads as the same circuit
    rows, _ = parasitics.net_rows(netlist, parasitics.read_netlist(CASES / "schematic.spice"))
    assert {row.net: row.resistors for row in rows}["vin"] == 5


def test_what_if_shorts_only_below_a_value(tmp_path):
    (shorted, removed), _ = what_if(tmp_path, short=frozenset({"vin"}), below_ohms=20.0)
    assert (shorted, removed) == (1, 0)
    (shorted, _), _ = what_if(tmp_path, short=frozenset({"vin"}), below_ohms=20.001)
    assert shorted == 3


def test_what_if_drops_every_capacitor_of_a_net(tmp_path):
    (shorted, removed), netlist = what_if(tmp_path, drop=frozenset({"vss"}))
    assert (shorted, removed) == (0, 5)
    assert all("vss" not in (capacitor.first.split("__")[0], capacitor.second.split("__")[0])
               for capacitor in netlist.capacitors)


@pytest.mark.parametrize("edits, words", [
    ({"short": frozenset({"vx"})}, "no net vx"),
    ({"drop_pairs": frozenset({frozenset({"vin", "vq"})})}, "no net vq"),
    ({"short": frozenset({"vth"})}, "change nothing"),
])
def test_what_if_refuses_an_unknown_net_or_an_empty_edit(tmp_path, edits, words):
    with pytest.raises(ToolError, match=words):
        what_if(tmp_path, **edits)


def test_what_if_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(ToolError, match="no netlist"):
        parasitics.what_if(tmp_path / "none.spice", CASES / "schematic.spice",
                           parasitics.Edits(short=frozenset({"vin"})), tmp_path / "out.spice")


@pytest.mark.parametrize("word", ["vin", "vin-", "-out"])
def test_command_refuses_a_pair_without_two_nets(word, tmp_path, capsys):
    words = ["whatif", str(tmp_path / "out.spice"), "--extracted", str(CASES / "extracted.spice"),
             "--schematic", str(CASES / "schematic.spice"), f"--drop-pair={word}"]
    assert cli.main(words) == 1
    assert "A-B" in capsys.readouterr().err
