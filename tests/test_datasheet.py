"""Datasheet page tests"""

import dataclasses
import math
import os
import shutil
import statistics
import sys
import time
import types
from pathlib import Path

import pytest

from spangen import blocks, datasheet
from spangen.datasheet import DatasheetError, Row

TESTS = Path(__file__).resolve().parent
CASE = TESTS / "cases" / "datasheet"
BLOCK = "case_pair"
BANK = "case_bank"
SIGNOFF = Path("results/signoff/cases")
RCX = Path("results/cace/case_pair/rcx/RUN_2026-01-01_00-00-00")
BANK_RCX = Path("results/cace/case_bank/rcx/RUN_2026-01-01_00-00-00")
BANK_GDS = Path("results/gds/case_bank.gds")
PNG = b"\x89PNG\r\n\x1a\n"
STAMPED = time.time() + 3600


class StandIn:
    """A block of the case, with the ports its datasheet names."""

    def __init__(self, name, ports, groups=None):
        self.name = name
        self.ports = ports
        if groups is not None:
            self.groups = groups


@pytest.fixture(autouse=True)
def case_blocks(monkeypatch):
    # Register the case's blocks beside the project's own
    monkeypatch.setitem(blocks.BLOCKS, BLOCK, lambda: StandIn(BLOCK, ("IN", "OUT", "VSS")))
    monkeypatch.setitem(blocks.BLOCKS, BANK, lambda: StandIn(
        BANK, ("IREF", "IBIAS", "OUT2", "OUT1", "VSS"), groups=(("ref", 4), ("out2", 2), ("out1", 1))))


@pytest.fixture
def placement(monkeypatch):
    # Stand in for spangen.placement: record each call, write a PNG header and give a caption
    module = types.ModuleType("spangen.placement")
    module.calls = []
    module.caption = ("Units of case_bank\n by group,   reference in grey.")

    def draw(gds_path, block_object, png_path):
        module.calls.append((Path(gds_path), block_object, Path(png_path)))
        Path(png_path).write_bytes(PNG)
        return module.caption

    module.draw = draw
    monkeypatch.setitem(sys.modules, "spangen.placement", module)

    # Stand in for spangen.layoutcheck in the same way
    check = types.ModuleType("spangen.layoutcheck")
    check.calls = []
    check.findings = []

    def run(block_object, gds_path):
        check.calls.append((block_object, Path(gds_path)))
        return types.SimpleNamespace(errors=[], findings=list(check.findings))

    def picture(report, png_path):
        Path(png_path).write_bytes(PNG)

    check.check, check.draw = run, picture
    monkeypatch.setitem(sys.modules, "spangen.layoutcheck", check)
    module.layoutcheck = check
    return module


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    (root / BANK_GDS).parent.mkdir(parents=True)
    (root / BANK_GDS).write_bytes(b"stand-in layout, read only by the stand-in placement")

    # Date every stamp after the results it records, as make does
    for stamp in root.glob("results/**/*.run"):
        os.utime(stamp, (STAMPED, STAMPED))
    return root


def page_of(root, images=False, block=BLOCK):
    print(f"datasheet: page of {block} from {root}")
    return datasheet.render(datasheet.build_page(root, block, build="results", images=images))


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_case_page(case):
    assert page_of(case) == (CASE / "expected.md").read_text()


def test_bank_page(case, placement):
    assert page_of(case, images=True, block=BANK) == (CASE / "expected_bank.md").read_text()


def test_case_hand_figures(case):
    page = datasheet.build_page(case, BLOCK, build="results", images=False)
    figures = {(name, f.runner): f for name, found in page.figures.items() for f in found}

    # Worst nominal value is 0.062 at ss 85 C, 0.038 from the upper limit
    mean = figures[("c_ratio_mean", "signoff 1.6c (layout)")]
    assert (mean.value, mean.where) == (0.062, "ss temp=85")
    assert mean.margin == pytest.approx(0.038)

    # CACE rcx samples 0.1, -0.2, 0.25 % have a sigma of sqrt(0.105 / 2)
    samples = datasheet.cace_samples(case / RCX, page.rows[1])
    assert samples == pytest.approx([0.1, -0.2, 0.25])
    assert statistics.stdev(samples) == pytest.approx((0.105 / 2) ** 0.5)


def test_case_histogram(case):
    page_of(case, images=True)
    image = case / "blocks" / BLOCK / "c_ratio_sigma_hist.png"
    print(f"datasheet: histogram {image}")
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_writes_page(case, capsys):
    assert datasheet.main([BLOCK, "--root", str(case), "--build", "results"]) == 0
    assert (case / "blocks" / BLOCK / "datasheet.md").read_text().startswith(f"# {BLOCK}\n")


def test_main_fails_clearly(case, capsys):
    (case / SIGNOFF / "spec" / "values.csv").unlink()
    assert datasheet.main([BLOCK, "--root", str(case), "--build", "results"]) == 1
    assert "no signoff values" in capsys.readouterr().err
    assert not (case / "blocks" / BLOCK / "datasheet.md").exists()


def test_missing_values(case):
    (case / SIGNOFF / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no signoff values"):
        page_of(case)


def test_missing_cace_summary(case):
    (case / RCX / "summary.md").unlink()
    with pytest.raises(DatasheetError, match="no CACE summary"):
        page_of(case)


def test_no_cace_run(case):
    shutil.rmtree(case / "results/cace/case_pair/schematic")
    with pytest.raises(DatasheetError, match="no CACE run under"):
        page_of(case)


@pytest.mark.parametrize("old, new, message", [
    ("ss temp=85,0.062,%,layout", "ss temp=85,0.06x2,%,layout", "is not a number"),
    ("ss temp=85,0.062,%,layout", "ss temp=85,0.062,%", "4 fields, not 5"),
    ("ss temp=85,0.062,%,layout", "ss temp=85,nan,%,layout", "not a finite number"),
])
def test_garbled_values_row(case, old, new, message):
    edit(case / SIGNOFF / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        page_of(case)


def test_garbled_cace_row(case):
    edit(case / RCX / "summary.md", "| ngspice | ratio_sigma |", "| ratio_sigma |")
    with pytest.raises(DatasheetError, match="9 cells, not 10"):
        page_of(case)


def test_garbled_table_row(case):
    edit(case / SIGNOFF / "spec" / "table.md", "| tt, sigma of 3 samples |", "|")
    with pytest.raises(DatasheetError, match="cells, not 8"):
        page_of(case)


def test_figure_without_unit(case):
    edit(case / SIGNOFF / "spec" / "values.csv", "ss temp=85,0.062,%,layout", "ss temp=85,0.062,,layout")
    with pytest.raises(DatasheetError, match="has no unit"):
        page_of(case)


def test_cace_figure_without_unit(case):
    edit(case / RCX / "summary.md", "0.061 %", "0.061")
    with pytest.raises(DatasheetError, match="is not in '%'"):
        page_of(case)


def test_limit_row_without_unit(case):
    edit(case / "signoff" / "cases.limits.toml", 'unit = "dB"\n', "")
    with pytest.raises(DatasheetError, match="other_gain .* has no unit"):
        page_of(case)


BOTH = Row("both", None, "b.x", "", "%", minimum=-0.1, maximum=0.1)
UPPER = Row("upper", None, "b.x", "", "%", maximum=0.3)
LOWER = Row("lower", None, "b.x", "", "dB", minimum=40)


@pytest.mark.parametrize("row, values, expected", [
    (BOTH, [(-0.045, "a"), (0.062, "b")], (0.062, "b")),
    (BOTH, [(-0.07, "a"), (0.062, "b")], (-0.07, "a")),
    (UPPER, [(0.2, "a"), (0.25, "b")], (0.25, "b")),
    (LOWER, [(45.0, "a"), (41.0, "b")], (41.0, "b")),
])
def test_worst_both_orders(row, values, expected):
    assert datasheet.worst(row, values) == expected
    assert datasheet.worst(row, list(reversed(values))) == expected


def test_worst_of_nothing():
    with pytest.raises(DatasheetError, match="no measured value"):
        datasheet.worst(UPPER, [])


def test_margin_past_limit():
    assert UPPER.margin(0.31) == pytest.approx(-0.01)
    assert BOTH.margin(-0.11) == pytest.approx(-0.01)
    assert LOWER.margin(39.0) == pytest.approx(-1.0)


def test_worst_disagrees_with_table(case):
    edit(case / SIGNOFF / "spec" / "values.csv", "ss temp=85,0.062,", "ss temp=85,0.05,")
    with pytest.raises(DatasheetError, match="worst 0.05 of values.csv, 0.062 in table.md"):
        page_of(case)


def test_table_row_order(case):
    edit(case / SIGNOFF / "spec" / "table.md", "gain of another block", "gain of a third block")
    with pytest.raises(DatasheetError, match="is not row other_gain"):
        page_of(case)


def test_cace_limit_differs(case):
    edit(case / RCX / "summary.md", "0.3 %", "0.2 %")
    with pytest.raises(DatasheetError, match="differs from the locked 0.3"):
        page_of(case)


def test_cace_parameter_missing(case):
    edit(case / RCX / "summary.md", "| c_ratio_mean |", "| c_ratio_average |")
    with pytest.raises(DatasheetError, match="has no parameter c_ratio_mean"):
        page_of(case)


def test_cace_wrong_source(case):
    edit(case / RCX / "summary.md", "**netlist source**: rcx", "**netlist source**: layout")
    with pytest.raises(DatasheetError, match="ran on the layout netlist, not rcx"):
        page_of(case)


def test_cace_physical_check_skipped_on_rcx(case):
    edit(case / RCX / "summary.md", "| 0 | 0 | Pass ✅ |\n| LVS", "| 0 | \u200b | Skip 🟧 |\n| LVS")
    with pytest.raises(DatasheetError, match="KLayout DRC has no error count"):
        page_of(case)


def test_cace_row_skipped(case):
    edit(case / RCX / "summary.md", "| 0.3 % | 0.229 % | Pass ✅ |", "| 0.3 % | \u200b | Skip 🟧 |")
    with pytest.raises(DatasheetError, match="c_ratio_sigma: no measured value"):
        page_of(case)


def test_signoff_sample_missing(case):
    shutil.rmtree(case / SIGNOFF / "spec" / "pair_c" / "tt_sample_3")
    with pytest.raises(DatasheetError, match="2 sample runs .* not 3"):
        page_of(case)


def test_signoff_sample_unparsed(case):
    edit(case / SIGNOFF / "spec" / "pair_c" / "tt_sample_2" / "run.log", "ratio_err_pct = -2.0e-01",
         "ratio_err_pct = failed")
    with pytest.raises(DatasheetError, match="0 values of ratio_err_pct, not one"):
        page_of(case)


def test_cace_sample_missing(case):
    shutil.rmtree(case / RCX / "parameters" / "c_ratio_sigma" / "run_0" / "run_2")
    with pytest.raises(DatasheetError, match="CACE ran 2 samples of c_ratio_sigma"):
        page_of(case)


@pytest.mark.parametrize("stamp", ["results/signoff/cases.run", "results/cace/case_pair/rcx.run"])
def test_missing_stamp(case, stamp):
    (case / stamp).unlink()
    with pytest.raises(DatasheetError, match="no record of the run"):
        page_of(case)


@pytest.mark.parametrize("stamp, results", [
    ("results/signoff/cases.run", SIGNOFF / "report.json"),
    ("results/cace/case_pair/rcx.run", RCX / "summary.md"),
    ("results/cace/case_pair/schematic.run", "results/cace/case_pair/schematic/RUN_2026-01-01_00-00-00/summary.md"),
])
def test_stamp_older_than_results(case, stamp, results):
    # A stamp one second older than its results names another run
    os.utime(case / results, (STAMPED + 1, STAMPED + 1))
    with pytest.raises(DatasheetError, match="is older than .*, so it names another run"):
        page_of(case)


def test_stamp_as_old_as_results(case):
    os.utime(case / SIGNOFF / "report.json", (STAMPED, STAMPED))
    page_of(case)


def test_garbled_stamp(case):
    edit(case / "results/cace/case_pair/schematic.run", "commit = 1234abc", "commit 1234abc")
    with pytest.raises(DatasheetError, match="garbled line"):
        page_of(case)


def test_stamp_without_runner(case):
    edit(case / "results/cace/case_pair/rcx.run", "runner = CACE 2.13.0\n", "")
    with pytest.raises(DatasheetError, match="has no runner"):
        page_of(case)


@pytest.mark.parametrize("cace_value, sentence", [
    ("0.023 %", "They differ by 0.039 %, more than the row's margin of 0.038 %."),
    ("0.025 %", "differ by 0.037 %, inside the row's margin of 0.038 %."),
])
def test_runners_compared_at_margin(case, cace_value, sentence):
    # The signed-off 0.062 % leaves 0.038 % of margin; CACE reads a value just past it or just inside
    edit(case / RCX / "summary.md", "0.061 %", cace_value)
    edit(case / RCX / "summary.md", "-0.044 %", "-0.010 %")
    assert sentence in page_of(case)


def test_failing_row_said_plainly(case):
    for path, old, new in [(SIGNOFF / "spec" / "values.csv", "ss temp=85,0.062,", "ss temp=85,0.12,"),
                           (SIGNOFF / "spec" / "table.md", "| 0.062 |", "| 0.12 |")]:
        edit(case / path, old, new)
    assert "c_ratio_mean fails its limit in signoff by 0.02 %." in page_of(case)


def test_block_in_no_configuration(case):
    edit(case / "signoff" / "cases.toml", '["case_pair", ', '["other_block", ')
    with pytest.raises(DatasheetError, match="cell of 0 signoff configurations"):
        page_of(case)


def test_mismatch_script_sigma():
    script = Path(__file__).resolve().parent.parent / "cace" / "mismatch.py"
    namespace = {}
    exec(compile(script.read_text(), str(script), "exec"), namespace)
    result = namespace["postprocess"]({"ratio_err": [0.001, -0.002, 0.0025]}, {})
    assert result["ratio_sigma"] == [pytest.approx((0.105e-4 / 2) ** 0.5)]
    with pytest.raises(ValueError, match="at least two samples"):
        namespace["postprocess"]({"ratio_err": [0.001]}, {})


# 3sigma statistic

def rewrite_bank_samples(root, samples, low, high, status="met"):
    # Put one set of mismatch samples, and signoff's figures of them, into every signoff file
    for k, value in enumerate(samples, start=1):
        log = root / SIGNOFF / "spec" / "bank_k" / f"tt_sample_{k}" / "run.log"
        log.write_text(f"weight_err_lsb = {value!r}\n")
    edit(root / SIGNOFF / "spec" / "values.csv", "0.022522729151324805,", f"{low!r},")
    edit(root / SIGNOFF / "spec" / "values.csv", "0.2974772708486752,", f"{high!r},")
    edit(root / SIGNOFF / "spec" / "table.md", "| 0.29748 | LSB | tt, 3sigma of 3 samples | 0.022523 | 0.29748 | met |",
         f"| {high:.5g} | LSB | tt, 3sigma of 3 samples | {low:.5g} | {high:.5g} | {status} |")


def test_3sigma_row_just_past_limit_in_signoff(case, placement):
    # Samples 0.1005, 0.2005 and 0.3005 LSB: mean 0.2005, sigma 0.1, mean + 3 sigma 0.5005
    rewrite_bank_samples(case, [0.1005, 0.2005, 0.3005], -0.0995, 0.5005, "failed")
    page = datasheet.build_page(case, BANK, build="results", images=False)
    signed = [f for f in page.figures["k_mismatch"] if f.source == "signoff"][0]
    assert signed.value == pytest.approx(0.5005)
    assert signed.margin == pytest.approx(-0.0005)
    assert "k_mismatch fails its limit in signoff by 0.0005 LSB." in datasheet.render(page)


def test_3sigma_row_just_inside_limit_in_signoff(case, placement):
    # Samples 0.0995, 0.1995 and 0.2995 LSB: mean + 3 sigma 0.4995
    rewrite_bank_samples(case, [0.0995, 0.1995, 0.2995], -0.1005, 0.4995)
    page = datasheet.build_page(case, BANK, build="results", images=False)
    signed = [f for f in page.figures["k_mismatch"] if f.source == "signoff"][0]
    assert signed.margin == pytest.approx(0.0005)
    assert "k_mismatch fails" not in datasheet.render(page)


def test_3sigma_row_just_past_limit_in_cace(case):
    # CACE samples 0.101, 0.201 and 0.301 LSB give mean + 3 sigma 0.501, which CACE fails
    for k, value in enumerate(["1.01e-01", "2.01e-01", "3.01e-01"]):
        data = case / BANK_RCX / "parameters" / "k_mismatch" / "run_0" / f"run_{k}" / "bank_k_0.data"
        data.write_text(f" {value}  {value}  {value}  4.0e-02 \n")
    edit(case / BANK_RCX / "summary.md", "| 0.5 LSB | 0.292 LSB | Pass ✅ |", "| 0.5 LSB | 0.501 LSB | Fail ❌ |")
    page = datasheet.build_page(case, BANK, build="results", images=False)
    extracted = [f for f in page.figures["k_mismatch"] if f.source == "rcx"][0]
    assert extracted.value == pytest.approx(0.501)
    assert extracted.margin == pytest.approx(-0.001)
    assert "| 0.501 | -0.001 | CACE 2.13.0 (rcx) |" in datasheet.render(page)


THREE_SIGMA = Row("both", None, "b.x", "", "LSB", minimum=-0.5, maximum=0.5, statistic="3sigma")


@pytest.mark.parametrize("samples, expected", [
    # mean -0.1, sigma 0.1: bounds -0.4 and 0.2, the lower one nearer its limit
    ([-0.2, -0.1, 0.0], -0.4),
    # mean 0.1, sigma 0.1: bounds -0.2 and 0.4, the upper one nearer its limit
    ([0.0, 0.1, 0.2], 0.4),
])
def test_3sigma_bound_nearest_limit_both_orders(samples, expected):
    assert datasheet.statistic(THREE_SIGMA, samples) == pytest.approx(expected)
    assert datasheet.statistic(THREE_SIGMA, list(reversed(samples))) == pytest.approx(expected)


def test_sigma_statistic():
    row = Row("s", None, "b.x", "", "%", maximum=0.3, statistic="sigma")
    assert datasheet.statistic(row, [0.1, -0.2, 0.3]) == pytest.approx((0.19 / 3) ** 0.5)


def test_statistic_of_one_sample():
    with pytest.raises(DatasheetError, match="needs two samples or more, not 1"):
        datasheet.statistic(THREE_SIGMA, [0.2])


@pytest.mark.parametrize("old, new", [
    ('statistic = "3sigma"\n', 'statistic = "2sigma"\n'),
    ('statistic = "3sigma"\n', ""),
])
def test_unknown_statistic(case, old, new):
    edit(case / "signoff" / "cases.limits.toml", old, new)
    with pytest.raises(DatasheetError, match="k_mismatch .* takes the statistic"):
        page_of(case)


def test_signoff_figure_not_its_samples(case, placement):
    edit(case / SIGNOFF / "spec" / "bank_k" / "tt_sample_3" / "run.log", "2.1e-01", "2.2e-01")
    with pytest.raises(DatasheetError, match="signoff gives 0.2975 LSB, but the 3sigma of its 3 samples"):
        page_of(case, block=BANK)


@pytest.mark.parametrize("shown, fails", [("0.2924", False), ("0.2925", True)])
def test_cace_figure_against_its_samples(case, shown, fails):
    # The rcx samples give 0.29194; CACE rounds to three decimals, so 0.0005 is the most it may differ
    edit(case / BANK_RCX / "summary.md", "| 0.292 LSB |", f"| {shown} LSB |")
    if fails:
        with pytest.raises(DatasheetError, match="CACE on the rcx netlist gives 0.2925 LSB, but the 3sigma"):
            page_of(case, block=BANK)
    else:
        page_of(case, block=BANK)


def test_cace_schematic_sample_missing(case):
    shutil.rmtree(case / "results/cace/case_bank/schematic/RUN_2026-01-01_00-00-00/parameters/k_mismatch/run_0/run_1")
    with pytest.raises(DatasheetError, match="CACE ran 2 samples of k_mismatch"):
        page_of(case, block=BANK)


def test_cace_sample_garbled(case):
    data = case / BANK_RCX / "parameters" / "k_mismatch" / "run_0" / "run_0" / "bank_k_0.data"
    data.write_text(" 1.1e-01  failed \n")
    with pytest.raises(DatasheetError, match="'failed' is not a number"):
        page_of(case, block=BANK)


# ports

def test_ports_table_from_yaml(case):
    page = page_of(case, block=BANK)
    table = ("## Ports\n\n| Port | Direction | Description |\n|---|---|---|\n"
             "| IREF | inout | reference input |\n| IBIAS | inout | cascode bias input |\n"
             "| OUT2 | inout | output of two units |\n| OUT1 | inout | output of one unit |\n"
             "| VSS | inout | ground |\n")
    assert table in page
    assert page.index("A two-output mirror bank") < page.index("## Ports") < page.index("## Specification")


def test_ports_without_pins(case):
    sheet = case / "blocks" / BLOCK / "cace" / f"{BLOCK}.yaml"
    sheet.write_text(sheet.read_text().split("\npins:")[0] + "\n")
    with pytest.raises(DatasheetError, match="has no pins"):
        page_of(case)


@pytest.mark.parametrize("old, new, message", [
    ("    description: output unit drain\n", "", "pin OUT has no description"),
    ("    description: output unit drain\n", "    description: ' '\n", "pin OUT has no description"),
    ("    direction: inout\n", "", "pin IN has no direction"),
    ("  OUT:\n", "  DRAIN:\n", "has the pins IN, DRAIN, VSS, the block the ports IN, OUT, VSS"),
    ("  OUT:\n    description: output unit drain\n    type: signal\n    direction: inout\n", "",
     "has the pins IN, VSS, the block the ports IN, OUT, VSS"),
    ("  OUT:\n    description: output unit drain\n    type: signal\n    direction: inout\n", "  OUT: drain\n",
     "pin OUT is not a mapping"),
])
def test_garbled_pins(case, old, new, message):
    edit(case / "blocks" / BLOCK / "cace" / f"{BLOCK}.yaml", old, new)
    with pytest.raises(DatasheetError, match=message):
        page_of(case)


def test_datasheet_not_yaml(case):
    (case / "blocks" / BLOCK / "cace" / f"{BLOCK}.yaml").write_text("name: [case_pair\n")
    with pytest.raises(DatasheetError, match="is not YAML"):
        page_of(case)


def test_block_unknown_to_spangen(case, monkeypatch):
    monkeypatch.delitem(blocks.BLOCKS, BLOCK)
    with pytest.raises(DatasheetError, match="case_pair is not a block of spangen.blocks"):
        page_of(case)


# placement

def test_placement_drawn(case, placement):
    page = page_of(case, images=True, block=BANK)
    [(gds, block, image)] = placement.calls
    assert gds == case / BANK_GDS
    assert block.name == BANK and hasattr(block, "groups")
    assert image == case / "blocks" / BANK / "placement.png"
    assert image.read_bytes() == PNG
    section = ("## Placement\n\nUnits of case_bank by group, reference in grey.\n\n"
               "![Placement of case_bank](placement.png)\n")
    assert section in page
    assert page.index("## Mismatch of k_mismatch") < page.index("## Placement") < page.index("## Physical checks")


def test_placement_only_with_images(case, placement):
    page = page_of(case, images=False, block=BANK)
    assert placement.calls == []
    assert "## Placement" not in page


def test_no_placement_without_groups(case, placement):
    page = page_of(case, images=True)
    assert placement.calls == []
    assert "## Placement" not in page


def test_placement_needs_layout(case, placement):
    (case / BANK_GDS).unlink()
    for images in (False, True):
        with pytest.raises(DatasheetError, match="no layout of case_bank at .*case_bank.gds"):
            page_of(case, images=images, block=BANK)
    assert placement.calls == []


def test_placement_module_missing(case, monkeypatch):
    monkeypatch.setitem(sys.modules, "spangen.placement", None)
    with pytest.raises(DatasheetError, match="no placement drawing"):
        page_of(case, images=True, block=BANK)


@pytest.mark.parametrize("caption", ["", "  \n", None])
def test_placement_without_caption(case, placement, caption):
    placement.caption = caption
    with pytest.raises(DatasheetError, match="gave no caption"):
        page_of(case, images=True, block=BANK)


def test_placement_without_picture(case, placement, monkeypatch):
    monkeypatch.setattr(placement, "draw", lambda gds, block, image: "A caption.")
    with pytest.raises(DatasheetError, match="wrote no picture"):
        page_of(case, images=True, block=BANK)


# CACE post-processing

def load_script(name):
    script = TESTS.parent / "cace" / name
    namespace = {}
    exec(compile(script.read_text(), str(script), "exec"), namespace)
    return namespace["postprocess"]


def test_three_sigma_script(capsys):
    postprocess = load_script("three_sigma.py")
    result = postprocess({"weight_err_lsb": [0.12, 0.15, 0.21], "err1": [0.01, 0.03, 0.02]}, {})
    # mean 0.16, sigma sqrt(0.0021)
    sigma = math.sqrt(0.0021)
    assert result["weight_err_lsb_3sigma"] == [pytest.approx(0.16 - 3 * sigma), pytest.approx(0.16 + 3 * sigma)]
    assert result["err1_3sigma"] == [pytest.approx(0.02 - 0.03), pytest.approx(0.02 + 0.03)]
    # CACE 2.13 stops answering when a post-processing script prints
    assert capsys.readouterr() == ("", "")


@pytest.mark.parametrize("samples, message", [
    ([0.1], "at least two samples, got 1"),
    ([], "at least two samples, got 0"),
    ([0.1, 0.1, 0.1], "all 3 samples of weight_err_lsb are equal"),
    ([0.1, float("nan")], "not a finite number"),
])
def test_three_sigma_script_refuses(samples, message):
    with pytest.raises(ValueError, match=message):
        load_script("three_sigma.py")({"weight_err_lsb": samples}, {})


def test_layout_check_section(case, placement):
    page = page_of(case, images=True, block=BANK)
    [(block, gds)] = placement.layoutcheck.calls
    assert gds == case / BANK_GDS and block.name == BANK
    assert (case / "blocks" / BANK / "layoutcheck.png").read_bytes() == PNG
    assert "It reports no finding." in page
    assert "![Layout check of case_bank](layoutcheck.png)" in page
    assert page.index("## Placement") < page.index("## Layout check") < page.index("## Physical checks")
    print("datasheet: layout check section on the bank page")


def test_layout_check_findings_listed(case, placement):
    placement.layoutcheck.findings = ["centroid off: out8 -93.240 0.000", "dummy row missing: bottom"]
    page = page_of(case, images=True, block=BANK)
    assert "It reports:\n\n- `centroid off: out8 -93.240 0.000`\n- `dummy row missing: bottom`" in page
    print("datasheet: layout check findings listed")


def test_layout_check_unreadable(case, placement, monkeypatch):
    def fail(block_object, gds_path):
        raise ValueError("no top cell case_bank")

    monkeypatch.setattr(placement.layoutcheck, "check", fail)
    with pytest.raises(DatasheetError, match="the layout check cannot read .*no top cell case_bank"):
        page_of(case, images=True, block=BANK)


def test_layout_check_without_picture(case, placement, monkeypatch):
    monkeypatch.setattr(placement.layoutcheck, "draw", lambda report, png_path: None)
    with pytest.raises(DatasheetError, match="spangen.layoutcheck wrote no picture"):
        page_of(case, images=True, block=BANK)


# input sweep

SWEEP_FILE = SIGNOFF / "spec" / "pair_c" / "tt_temp_-40" / "c_sweep.txt"
CASE_SWEEP = datasheet.Sweep("pair_c", "tt", -40, "c_sweep.txt", 11.5e-6, "c_sweep.png")


@pytest.fixture
def sweep(monkeypatch):
    # Give the case pair a sweep as the comparator has one: 12 rising and 12 falling points
    monkeypatch.setitem(datasheet.SWEEPS, BLOCK, CASE_SWEEP)
    return CASE_SWEEP


def sweep_lines(root):
    return (root / SWEEP_FILE).read_text().splitlines()


def write_sweep(root, lines):
    (root / SWEEP_FILE).write_text("".join(f"{line}\n" for line in lines))


def test_sweep_read(case):
    rising, falling = datasheet.read_sweep(case / SWEEP_FILE, CASE_SWEEP.turn)
    assert (len(rising), len(falling)) == (12, 12)
    assert rising[0] == (-10.0, 0.0) and rising[-1] == (10.0, 3.3)
    assert falling[0] == (10.0, 3.3) and falling[-1] == (-10.0, 0.0)


def test_sweep_section(case, sweep):
    page = page_of(case)
    section = ("## Input sweep\n\nThe plot shows OUT against the input current into IN at tt, -40 C, for the "
               "rising sweep (12 points before 11.5 us) and the falling sweep (12 points after it). Bench "
               "pair_c wrote the curve into `results/signoff/cases/spec/pair_c/tt_temp_-40/c_sweep.txt` with "
               "wrdata in the signoff run named under Runs, on the layout netlist.\n\n"
               "![Input sweep of case_pair](c_sweep.png)\n")
    assert section in page
    assert page.index("## Mismatch of c_ratio_sigma") < page.index("## Input sweep") < page.index("## Physical checks")
    print("datasheet: input sweep section on the case page")


def test_sweep_drawn(case, sweep):
    page_of(case, images=True)
    image = case / "blocks" / BLOCK / "c_sweep.png"
    print(f"datasheet: sweep plot {image}")
    assert image.read_bytes()[:8] == PNG


def test_no_sweep_without_entry(case):
    assert "## Input sweep" not in page_of(case, images=True)
    assert not (case / "blocks" / BLOCK / "c_sweep.png").exists()


def test_sweep_missing(case, sweep):
    (case / SWEEP_FILE).unlink()
    for images in (False, True):
        with pytest.raises(DatasheetError, match="no sweep file at .*tt_temp_-40/c_sweep.txt; run make signoff"):
            page_of(case, images=images)


@pytest.mark.parametrize("keep, message", [
    # eight points a half, the fewest that make a curve
    (lambda lines: lines[:1] + lines[5:13] + lines[17:], None),
    (lambda lines: lines[:1] + lines[6:13] + lines[17:], "the rising sweep has 7 points, fewer than 8"),
    (lambda lines: lines[:1] + lines[5:13] + lines[18:], "the falling sweep has 7 points, fewer than 8"),
    (lambda lines: lines[:12], "the falling sweep has 0 points"),
    (lambda lines: [], "the rising sweep has 0 points"),
    # cut after eight falling points, at -2.727 nA
    (lambda lines: lines[:20], "the falling sweep ends at -2.727 nA, not back at the -10 nA"),
])
def test_sweep_short(case, sweep, keep, message):
    write_sweep(case, keep(sweep_lines(case)))
    if message is None:
        page_of(case)
    else:
        with pytest.raises(DatasheetError, match=f"c_sweep.txt is short: {message}"):
            page_of(case)


@pytest.mark.parametrize("end, fails", [("-9.81", False), ("-9.79", True)])
def test_sweep_closure_at_limit(case, sweep, end, fails):
    # The sweep spans 20 nA, so the falling end may lie 0.2 nA from the -10 nA start
    lines = sweep_lines(case)
    lines[-1] = lines[-1].replace("-1.00000000e+01", end)
    write_sweep(case, lines)
    if fails:
        with pytest.raises(DatasheetError, match="the falling sweep ends at -9.79 nA, not back at the -10 nA"):
            page_of(case)
    else:
        page_of(case)


@pytest.mark.parametrize("edit_line, message", [
    (lambda line: line.replace("3.30000000e+00", "failed"), "'failed' is not a number"),
    (lambda line: line.replace("3.30000000e+00", "nan"), "'nan' is not a finite number"),
    (lambda line: " ".join(line.split()[:2] + line.split()[3:4] + line.split()[5:]),
     "4 columns, not 6 \\(a time column before each of v\\(drive\\), v\\(out\\) and v\\(in\\)\\)"),
    (lambda line: " ".join(line.split()[:4] + ["1.00000001e-05"] + line.split()[5:]),
     "the time columns differ: 1.00000000e-05, 1.00000000e-05, 1.00000001e-05"),
])
def test_sweep_garbled_line(case, sweep, edit_line, message):
    # Garble the line at 10 us, on the rising sweep's high side
    lines = sweep_lines(case)
    lines[10] = edit_line(lines[10])
    write_sweep(case, lines)
    with pytest.raises(DatasheetError, match=f"c_sweep.txt:11: {message}"):
        page_of(case)


def test_sweep_time_goes_back(case, sweep):
    lines = sweep_lines(case)
    lines[3], lines[4] = lines[4], lines[3]
    write_sweep(case, lines)
    with pytest.raises(DatasheetError, match="c_sweep.txt:5: the time 3.00000000e-06 does not follow 4e-06"):
        page_of(case)


def test_sweep_in_wrong_direction(case, sweep):
    # The input current negated, so it falls first and rises after the turn
    lines = sweep_lines(case)
    for k, line in enumerate(lines):
        fields = line.split()
        fields[1] = repr(-float(fields[1]))
        lines[k] = " ".join(fields)
    write_sweep(case, lines)
    with pytest.raises(DatasheetError, match="the input current does not rise before 1.15e-05 s and fall after it"):
        page_of(case)


def test_sweep_without_signoff_row(case, sweep):
    edit(case / SIGNOFF / "spec" / "values.csv", "c_ratio_mean,tt temp=-40,-0.045,%,layout\n", "")
    with pytest.raises(DatasheetError, match="signoff measured no row of bench pair_c at tt temp=-40"):
        page_of(case)


def test_comparator_sweep_folder():
    sweep = datasheet.SWEEPS["comparator"]
    assert (sweep.bench, sweep.folder(), sweep.file) == ("cmp", "tt_temp_27", "cmp_sweep.txt")


# CACE data files in SI units

@pytest.mark.parametrize("unit, data, expected", [
    ("nA", ["1.2e-08", "-3.5e-09"], [12.0, -3.5]),
    ("us", ["1.25e-06", "9.0e-07"], [1.25, 0.9]),
    ("uA", ["1.88e-06", "2.5e-06"], [1.88, 2.5]),
])
def test_cace_samples_scaled(tmp_path, unit, data, expected):
    row = Row("r", None, "b.x", "", unit, maximum=1.0, statistic="3sigma", samples=2)
    for k, value in enumerate(data):
        folder = tmp_path / "parameters" / "r" / "run_0" / f"run_{k}"
        folder.mkdir(parents=True)
        (folder / "b_0.data").write_text(f"{value} {value} 0\n")
    assert datasheet.cace_samples(tmp_path, row) == pytest.approx(expected)


def test_cace_samples_unknown_unit(tmp_path):
    row = Row("r", None, "b.x", "", "mV", maximum=1.0, statistic="3sigma", samples=2)
    with pytest.raises(DatasheetError, match="no scale from CACE's data files to 'mV'"):
        datasheet.cace_samples(tmp_path, row)


# full-scale clamp current, read from the run log beside the sweep

CLAMP_LOG = SIGNOFF / "spec" / "pair_c" / "tt_temp_-40" / "run.log"
CLAMP_LINES = ["fs_in_low_v = 1.29158", "fs_in_high_v = 1.78164", "fs_supply_ua = 27.8009",
               "i_q_ua = 2.85399"]


@pytest.fixture
def clamp(monkeypatch, case):
    monkeypatch.setitem(datasheet.SWEEPS, BLOCK, dataclasses.replace(CASE_SWEEP, clamp=True))
    (case / CLAMP_LOG).write_text("some ngspice output\n" + "\n".join(CLAMP_LINES) + "\n")
    return case / CLAMP_LOG


def test_clamp_section(case, clamp):
    page = page_of(case)
    section = ("## Full-scale clamp current\n\nAt tt, -40 C the bench draws 25 uA out of IN, the imbalance "
               "of a stage-1 summing node at full scale. The nfet clamp then supplies it from VDD, which "
               "raises the supply current from 2.854 uA to 27.8 uA (24.95 uA more), and IN sits at 1.292 V. "
               "With 25 uA fed into IN the pfet clamp sinks it to VSS and IN sits at 1.782 V.\n")
    assert section in page
    assert page.index("## Input sweep") < page.index("## Full-scale clamp current")


def test_no_clamp_section_without_entry(case, sweep):
    assert "## Full-scale clamp current" not in page_of(case)


def test_clamp_log_missing(case, clamp):
    clamp.unlink()
    with pytest.raises(DatasheetError, match="no run log at .*tt_temp_-40/run.log"):
        page_of(case)


@pytest.mark.parametrize("lines, message", [
    (CLAMP_LINES[1:], "0 values of fs_in_low_v, not one"),
    (CLAMP_LINES + CLAMP_LINES[:1], "2 values of fs_in_low_v, not one"),
    (["fs_in_low_v = 1.2x9"] + CLAMP_LINES[1:], "fs_in_low_v: '1.2x9' is not a number"),
    (CLAMP_LINES[:3] + ["i_q_ua = nan"], "i_q_ua: 'nan' is not a finite number"),
])
def test_clamp_log_garbled(case, clamp, lines, message):
    clamp.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=message):
        page_of(case)


# rows of the project's own configuration

OWN_ROW = '''
[[spec]]
name = "c_held"
figure = "pair_c.held_v"
max = 0.3
unit = "V"
cell = "case_pair"
about = "held output of the case pair"
'''


@pytest.fixture
def own_row(case):
    # The configuration adds a row that signoff ran and CACE does not know
    with open(case / "signoff" / "cases.toml", "a") as handle:
        handle.write(OWN_ROW)
    with open(case / SIGNOFF / "spec" / "values.csv", "a") as handle:
        handle.write("c_held,tt temp=27,0.012,V,layout\nc_held,ss temp=27,0.021,V,layout\n")
    with open(case / SIGNOFF / "spec" / "table.md", "a") as handle:
        handle.write("| held output of the case pair | at most 0.3 | 0.021 | V | ss temp=27 | 0.012 | 0.021 | met |\n")
    return case


def test_own_row_on_page(own_row):
    page = page_of(own_row)
    assert ("| c_held | tt, ss at 27 C, VDD 3.3 V |  | | 0.3 | V | 0.021 | 0.279 | signoff 1.6c (layout) "
            "| ss temp=27 |") in page
    assert "The row c_held is the project's own, in `signoff/cases.toml`, and only signoff measures it." in page
    assert page.count("| c_held |") == 1


def test_own_row_counts_in_table(own_row):
    # table.md lists the project's rows too, so a table without them no longer matches
    table = own_row / SIGNOFF / "spec" / "table.md"
    table.write_text("".join(table.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(DatasheetError, match="has 5 rows, the configuration 6"):
        page_of(own_row)
