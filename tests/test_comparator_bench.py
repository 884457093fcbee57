"""Comparator bench hand checks"""

from pathlib import Path

import pytest

from spangen import xschem
from spangen.blocks import BLOCKS
from spangen.sizing import runs

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "blocks" / "comparator" / "tb_cmp.sp"
FEEDBACK = Path(__file__).resolve().parent / "cases" / "comparator" / "tb_feedback.sp"
FIGURES = ("hysteresis_na", "offset_na", "delay_us", "node_us", "node_hand_us", "in_cap_pf",
           "held_rail_v", "noise_na")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # Run the bench and the feedback deck on the schematic at tt, 27 C
    folder = tmp_path_factory.mktemp("cmp_bench")
    block = BLOCKS["comparator"]()
    schematic = folder / "comparator.sch"
    schematic.write_text(block.schematic("tests"))
    netlist = xschem.netlist(schematic, folder / "spice").read_text()
    config = runs.write_study(folder, "cmp_check", {"comparator": netlist},
                              {"cmp": BENCH.read_text(), "feedback": FEEDBACK.read_text()})
    found = {}
    for bench, names in (("cmp", FIGURES), ("feedback", ("sink_na", "source_na"))):
        print(f"comparator bench: signoff sim {bench} at tt, 27 C")
        [run] = runs.simulate(config, bench, corner="tt", temps=(27,), root=folder)
        found.update(runs.read_figures(run / "run.log", names))
    print(f"comparator bench: {found}")
    return found


def test_hysteresis_against_feedback_currents(figures):
    # The switched currents set the hysteresis; the first stage's finite gain adds a little
    hand = figures["sink_na"] + figures["source_na"]
    print(f"comparator bench: hysteresis {figures['hysteresis_na']:.3f} nA, feedback {hand:.3f} nA")
    assert 1.0 <= figures["hysteresis_na"] / hand <= 1.3


def test_offset_against_feedback_mismatch(figures):
    # Unequal feedback currents move the midpoint by half their difference
    hand = (figures["sink_na"] - figures["source_na"]) / 2
    print(f"comparator bench: offset {figures['offset_na']:.3f} nA, feedback alone {hand:.3f} nA")
    assert abs(figures["offset_na"] - hand) < 3.0


def test_node_travel_against_charge(figures):
    # The summing node crosses to the replica level at about C dV / I, with I the 100 nA
    # overdrive and C the bench's 1 pF and the comparator's own input capacitance
    ratio = figures["node_us"] / figures["node_hand_us"]
    print(f"comparator bench: node travel {figures['node_us']:.3f} us, C dV / I "
          f"{figures['node_hand_us']:.3f} us, ratio {ratio:.3f}")
    assert 0.75 <= ratio <= 1.35
    assert figures["node_us"] < figures["delay_us"]


def test_input_capacitance(figures):
    # Gates of the quad's input side and the clamps' source junctions, a fifth of the bench's 1 pF
    assert 0.1 <= figures["in_cap_pf"] <= 0.4


def test_held_output_at_a_rail(figures):
    assert 0 <= figures["held_rail_v"] <= 0.3
