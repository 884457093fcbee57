"""Stage generator tests"""

from collections import Counter

import pytest

from spangen import blocks
from spangen.adc import benches, states
from spangen.adc.stage import Stage
from spangen.adc.stage_layout import Pin, RouteError, Router, StageLayout


def stage2():
    """The stage-2 polarity: pfet copies of the residue and nfet weights, no residue of its own."""
    units = blocks.chosen_units()
    return Stage("stage2", "p", units["p"], units["n"], blocks.CASCODES["p"], blocks.CASCODES["n"],
                 blocks.BIAS["p"], blocks.BIAS["n"], (8, 11), (8, 10), first_bit=5, residue=False)


def test_stage1_weights_follow_the_architecture():
    stage = blocks.stage1()
    units = dict((name, count) for name, count, _ in stage.weight_groups())
    print(f"test_stage: weight groups {units}")
    assert units["ref"] == 16
    assert units["ka"] == 1

    # Bank k holds its own weight and the weights of the bits above it
    for k, own in zip((1, 2, 3, 4), (8, 4, 2, 1)):
        switched = sum(count for name, count, node, _ in stage.steered() if node == f"S{k}")
        assert units[f"s{k}"] == own + stage.keep_alive
        assert switched == sum((8, 4, 2, 1)[:k - 1])
    residue = sorted(count for name, count, node, _ in stage.steered() if node == "RES")
    assert residue == [1, 2, 4, 8]
    assert sum(units.values()) == 86
    assert sum(count for _, count, _ in stage.copy_groups()) == 96


def test_stage1_steers_each_weight_by_the_bit_that_decided_it():
    stage = blocks.stage1()
    for on, off in stage.switches():
        group = on.name.removeprefix("MS").removesuffix("_on")
        bit = int(group.split("_d")[1])
        print(f"test_stage: {on.name} gate {on.gate}, {off.name} gate {off.gate}")
        # A pfet conducts with its gate low, so the switch into the node takes the complement
        assert (on.gate, off.gate) == (f"D{bit}B", f"D{bit}")
        assert on.source == off.source == f"W{group.upper()}"
        assert off.drain == "DUMP"
        assert on.polarity == off.polarity == "p"


def test_stage1_bits_are_the_comparators_outb():
    stage = blocks.stage1()
    for instance in stage.comparators():
        pins = dict(instance.pins)
        k = int(instance.name.removeprefix("xcmp"))
        assert pins["OUTB"] == f"D{k}" and pins["OUT"] == f"D{k}B"
        assert pins["IN"] == f"S{k}"


def test_stage2_polarity_mirrors_stage1():
    stage = stage2()
    assert stage.weights == "n"
    assert "RES" not in stage.ports
    assert [f"D{k}" for k in (5, 6, 7, 8)] == [p for p in stage.ports if p.startswith("D")]
    for on, off in stage.switches():
        bit = int(on.name.split("_d")[1].removesuffix("_on"))
        assert (on.gate, off.gate) == (f"D{bit}", f"D{bit}B")
        assert on.polarity == "n"
    for instance in stage.comparators():
        pins = dict(instance.pins)
        k = int(instance.name.removeprefix("xcmp"))
        assert pins["OUT"] == f"D{k}"
    holder = stage.dump_holder()
    assert holder[-1].source == "VDD" and {d.polarity for d in holder} == {"p"}
    print(f"test_stage: stage 2 devices {Counter(d.polarity for d in stage.devices())}")


def test_a_wrong_polarity_or_keep_alive_fails():
    units = blocks.chosen_units()
    with pytest.raises(ValueError):
        Stage("bad", "x", units["n"], units["p"], blocks.CASCODES["n"], blocks.CASCODES["p"], blocks.BIAS["n"],
              blocks.BIAS["p"], (12, 8), (8, 11))
    with pytest.raises(ValueError):
        Stage("bad", "n", units["n"], units["p"], blocks.CASCODES["n"], blocks.CASCODES["p"], blocks.BIAS["n"],
              blocks.BIAS["p"], (12, 8), (8, 11), keep_alive=0)


def test_schematic_names_every_port_and_comparator():
    stage = blocks.stage1()
    text = stage.schematic("test")
    for port in stage.ports:
        assert f"lab={port}}}" in text
    assert text.count("{comparator.sym}") == 4
    devices = stage.devices()
    assert len(devices) == len({d.name for d in devices})
    print(f"test_stage: {len(devices)} kit devices outside the comparators")


@pytest.mark.parametrize("k, bit", [(1, 4), (2, 3), (3, 4), (4, 2), (6, 3), (8, 1), (12, 2), (14, 3), (15, 4)])
def test_tripping_bit(k, bit):
    assert benches.tripping_bit(k) == bit


def test_committed_benches_match_the_generator(tmp_path):
    # Write the decks from the committed node sets into a folder of their own
    (tmp_path / "stage1").mkdir()
    paths = benches.write(folder=tmp_path, nodesets=states.NODESETS)
    assert sorted(path.name for path in paths) == ["tb_held.sp", "tb_measure.sp", "tb_stage.sp", "tb_window.sp"]
    for path in paths:
        committed = benches.FOLDER / "stage1" / path.name
        print(f"test_stage: comparing {committed}")
        assert committed.read_text() == path.read_text()


def test_layout_routes_every_pin():
    layout = StageLayout(blocks.stage1())
    router = layout.route()
    routed = {pin.net for pin, _ in router.stubs}
    print(f"test_stage: {len(router.stubs)} stubs on {len(routed)} nets")
    for port in blocks.stage1().ports:
        if port not in ("VDD", "VSS"):
            assert port in routed


def test_router_refuses_a_pin_with_no_free_track():
    router = Router(["A", "B"], 0.0)
    router.connect(Pin("A", 10.0, 5.0, 5.0))
    with pytest.raises(RouteError):
        router.connect(Pin("B", 12.0, 5.0, 5.0))
    with pytest.raises(RouteError):
        router.connect(Pin("C", 12.0, 9.0, 9.0))

    # A pin free to move finds a track, in either order of the two nets
    for first, second in (("A", "B"), ("B", "A")):
        router = Router(["A", "B"], 0.0)
        y1 = router.connect(Pin(first, 10.0, 5.0, 5.0))
        y2 = router.connect(Pin(second, 12.0, 3.0, 7.0))
        assert abs(y2 - y1) >= 1.1


# datasheet page of the stage

def write_runs(folder, values):
    """Run folders as make stage-benches leaves them, one figure set for every run."""
    from spangen.adc import sheet
    for bench in sheet.BENCHES:
        for corner in sheet.CORNERS:
            for temp in sheet.TEMPERATURES:
                log = folder / f"{bench}-{corner}-{temp}" / "spec" / bench / corner / "run.log"
                log.parent.mkdir(parents=True, exist_ok=True)
                figures = values(bench, corner, temp)
                (folder / f"{bench}-{corner}-{temp}.run").write_text("command = x\ncommit = 0000000\n")
                log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_sheet_takes_the_worst_run_in_either_order(tmp_path):
    from spangen.adc import sheet
    row = sheet.Row("stage_trip_err", "stage", "trip_err_lsb", "LSB", "", high=0.25)
    low_row = sheet.Row("stage_node_low", "stage", "node_min_v", "V", "", low=1.1)
    for hot, cold in ((0.2, 0.1), (0.1, 0.2)):
        write_runs(tmp_path, lambda bench, corner, temp: {
            "trip_err_lsb": hot if (corner, temp) == ("ff", 85) else cold if (corner, temp) == ("ss", -40) else 0.05,
            "node_min_v": 1.2 + hot})
        figures = sheet.collect(tmp_path)
        value, where = sheet.worst(row, figures)
        print(f"test_stage: worst {value} at {where}")
        assert value == 0.2
        assert where == ("ff, 85 C" if hot > cold else "ss, -40 C")
        assert sheet.worst(low_row, figures)[0] == pytest.approx(1.2 + hot)


def test_sheet_fails_on_a_missing_figure_or_run(tmp_path):
    from spangen.adc import sheet
    write_runs(tmp_path, lambda bench, corner, temp: {} if (corner, temp) == ("tt", 27) else {"trip_err_lsb": 0.1})
    row = sheet.Row("stage_trip_err", "stage", "trip_err_lsb", "LSB", "", high=0.25)
    with pytest.raises(sheet.SheetError, match="printed no trip_err_lsb"):
        sheet.worst(row, sheet.collect(tmp_path))
    (tmp_path / "held-ff-85" / "spec" / "held" / "ff" / "run.log").unlink()
    with pytest.raises(sheet.SheetError, match="0 logs of held"):
        sheet.collect(tmp_path)


def test_sheet_reads_only_whole_figure_lines(tmp_path):
    from spangen.adc import sheet
    write_runs(tmp_path, lambda bench, corner, temp: {"trip_err_lsb": 0.1})
    log = tmp_path / "measure-tt-27" / "spec" / "measure" / "tt" / "run.log"
    log.write_text("trip_err_lsb = \nError: trip_err_lsb: no such variable.\n")
    assert "trip_err_lsb" not in sheet.run_figures(tmp_path, "measure", "tt", 27)


def test_sheet_reads_the_post_scripts_figures(tmp_path):
    from spangen.adc import sheet
    write_runs(tmp_path, lambda bench, corner, temp: {"states": 36})
    post = tmp_path / "measure-ss-85" / "spec" / "measure" / "ss" / "post.log"
    post.write_text("trip_err_lsb = 0.0606\n")
    assert sheet.run_figures(tmp_path, "measure", "ss", 85)["trip_err_lsb"] == 0.0606


def test_sheet_reads_the_rows_of_stage_from_measure(tmp_path):
    from spangen.adc import sheet
    write_runs(tmp_path, lambda bench, corner, temp: {"trip_err_lsb": 0.1} if bench == "measure" else {})
    row = sheet.Row("stage_trip_err", "stage", "trip_err_lsb", "LSB", "", high=0.25)
    assert sheet.worst(row, sheet.collect(tmp_path))[0] == 0.1
    held = sheet.Row("stage_held_rail", "held", "held_rail_v", "V", "", high=0.3)
    with pytest.raises(sheet.SheetError, match="printed no held_rail_v"):
        sheet.worst(held, sheet.collect(tmp_path))


def test_sheet_rows_are_the_stage_rows_of_the_configuration():
    from spangen.adc import sheet
    names = [row.name for row in sheet.rows()]
    print(f"test_stage: rows {names}")
    assert names == ["stage_trip_err", "stage_residue_err", "stage_node_low", "stage_node_high", "stage_predict_err",
                     "stage_supply", "stage_held_rail"]


def test_sheet_fails_on_a_run_without_its_stamp(tmp_path):
    from spangen.adc import sheet
    write_runs(tmp_path, lambda bench, corner, temp: {"trip_err_lsb": 0.1})
    (tmp_path / "measure-ss-85.run").write_text("command = x\n")
    with pytest.raises(sheet.SheetError, match="names no command and commit"):
        sheet.stamp(tmp_path / "measure-ss-85.run")


def test_partial_sheet_names_the_runs_it_lacks(tmp_path):
    from spangen.adc import sheet
    write_runs(tmp_path, lambda bench, corner, temp: {"trip_err_lsb": 0.1})
    for bench in sheet.BENCHES:
        for corner in sheet.CORNERS:
            for temp in sheet.TEMPERATURES:
                (tmp_path / f"{bench}-{corner}-{temp}.txt").write_text("Not a sign-off.\n")
    (tmp_path / "measure-ff-85.txt").write_text("measure ff: ngspice: Error: out of range; see run.log\nNot a sign-off.\n")
    (tmp_path / "measure-ff-85" / "spec" / "measure" / "ff" / "run.log").unlink()
    figures, missing = sheet.collect(tmp_path, partial=True)
    assert missing == [("measure", "ff", 85)]
    with pytest.raises(sheet.SheetError):
        sheet.collect(tmp_path)
