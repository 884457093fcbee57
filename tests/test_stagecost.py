"""Stage-1 warm-state cost tests"""

import re

import pytest

from spangen.adc import benches, stagecost
from spangen.adc import states as st

RUSAGE_LINES = {
    "totiter": "Total iterations = 9",
    "time": "Total analysis time (seconds) = 0.5",
    "netloadtime": "Netlist loading time= 2.3",
    "netparsetime": "Netlist parsing time= 0.7",
    "traniter": "Transient iterations = 800",
    "tranpoints": "Transient timepoints = 100",
    "trantime": "Transient analysis time = 14.5",
}


@pytest.fixture(scope="module")
def table():
    return st.read_nodesets()


@pytest.fixture(scope="module")
def decks(table):
    return stagecost.decks(table)


def reading(name, values):
    base = re.sub(r"\[\d+\]$", "", name)
    return values.get(name, values.get(base, 1e-6 if base.startswith("i(") else 1.0))


def render(deck, values=None, points=15):
    """What ngspice would print for a deck's control section, with made-up figures."""
    values = values or {}
    control = deck.split(".control", 1)[1].split(".endc", 1)[0]
    lines, elapsed = [], 5.0
    for line in control.strip().split("\n"):
        words = line.split() or [""]
        if words[0] == "echo":
            lines.append(line.split('"')[1].replace("$&points", str(points)))
        elif words[0] == "rusage":
            for keyword in words[1:]:
                if keyword == stagecost.ELAPSED:
                    elapsed += 1.5
                    lines.append(f"Total elapsed time (seconds) = {elapsed:.3f} ")
                else:
                    lines.append(RUSAGE_LINES[keyword])
        elif words[0] == "print":
            lines += [f"{name} = {reading(name, values):.10e}" for name in words[1:]]
        elif words[0] == "meas":
            lines.append(f"{words[2]:<20}=  {reading(words[2], values):.6e}")
    return "\n".join(lines) + "\n"


# log parsing

def test_warm_log_read(decks):
    figures = stagecost.warm_figures(stagecost.parse(render(decks["warm"], {"v(ctl)": 127.81})))
    print(f"stagecost: warm figures {figures}")
    assert figures["iterations"] == 9
    assert figures["load_s"] == 2.3 and figures["parse_s"] == 0.7
    assert figures["ready_s"] == 6.5 and figures["start_s"] == 1.5 and figures["elapsed_s"] == 9.5
    assert figures["ctl_lsb"] == 127.81


def test_reset_time_between_marks(decks):
    figures = stagecost.reset_figures(stagecost.parse(render(decks["reset"])))
    print(f"stagecost: reset figures {figures}")
    assert figures["reset_s"] == pytest.approx(1.5)
    assert figures["iterations"] == 9


@pytest.mark.parametrize("line", ["Total iterations = 9", "Netlist loading time= 2.3",
                                  "Total elapsed time (seconds) = 9.500 "])
def test_missing_line_refused(decks, line):
    text = render(decks["warm"])
    assert line in text
    with pytest.raises(stagecost.CostError):
        stagecost.warm_figures(stagecost.parse(text.replace(line, "", 1)))
    print(f"stagecost: a log without '{line.strip()}' refused")


@pytest.mark.parametrize("line, garbled", [
    ("Total iterations = 9", "Total iterations = many"),
    ("Total iterations = 9", "Total iterations = 9.5"),
    ("Total analysis time (seconds) = 0.5", "Total analysis time (seconds) = 0.5s"),
    ("Netlist parsing time= 0.7", "Netlist parsing time= "),
])
def test_garbled_rusage_refused(decks, line, garbled):
    text = render(decks["warm"]).replace(line, garbled, 1)
    with pytest.raises(stagecost.CostError, match="cannot read"):
        stagecost.parse(text)
    print(f"stagecost: '{garbled}' refused")


def test_garbled_reading_refused(decks):
    text = render(decks["warm"], {"v(ctl)": 127.81})
    text = re.sub(r"^v\(ctl\) = .*$", "v(ctl) = nan(ind)", text, flags=re.M)
    with pytest.raises(stagecost.CostError, match="cannot read"):
        stagecost.parse(text)
    print("stagecost: an unreadable v(ctl) refused")


def test_state_twice_refused(decks):
    text = render(decks["warm"])
    with pytest.raises(stagecost.CostError, match="twice"):
        stagecost.parse(text + text)
    print("stagecost: a state printed twice refused")


def test_ngspice_error_fails_the_run(decks, tmp_path):
    text = render(decks["warm"]) + "Error: 2.59245e+155, 2 out of range for ^\n"
    log = stagecost.parse(text)
    assert stagecost.warm_figures(log)["iterations"] == 9
    with pytest.raises(stagecost.CostError, match="out of range"):
        log.check()
    measurement = stagecost.Measurement(tmp_path, 4, "HEAD")
    assert "1 ngspice errors" in measurement.flag("1", "ss -40", log)
    assert measurement.problems and "out of range" in measurement.problems[0]
    assert measurement.flag("1", "tt 27", stagecost.parse(render(decks["warm"]))) == ""
    assert len(measurement.problems) == 1
    print("stagecost: an ngspice error is read with the figures and fails the measurement")


def test_flattened_names_read_back(decks):
    text = render(decks["warm"]).replace("v(xdut.xcmp1.rep)", "v(xdut.xcmp1_rep)")
    log = stagecost.parse(text)
    assert "v(xdut.xcmp1.rep)" in log.section("state trip8")
    print("stagecost: v(xdut.xcmp1_rep) read as v(xdut.xcmp1.rep)")


def test_step_figures(decks):
    values = {"d1_end": 3.2998, "d2_end": 4e-4, "d3_end": 5e-4, "d4_end": 6e-4, "ires_end": 0.5 * stagecost.LSB_A}
    figures = stagecost.step_figures(stagecost.parse(render(decks["step4"], values)))
    print(f"stagecost: step figures {figures}")
    assert figures["code"] == 8 and figures["bits"] == "1000"
    assert figures["residue_lsb"] == pytest.approx(0.5)
    assert figures["points"] == 100 and figures["iterations"] == 800


def test_step_bit_off_rail_has_no_code(decks):
    values = {"d1_end": 1.6, "d2_end": 4e-4, "d3_end": 5e-4, "d4_end": 6e-4}
    figures = stagecost.step_figures(stagecost.parse(render(decks["step3"], values)))
    assert figures["code"] is None
    print("stagecost: D1 at 1.6 V gives no code")


def test_step_missing_measure_refused(decks):
    text = re.sub(r"^ires_end .*\n", "", render(decks["step5"]), flags=re.M)
    with pytest.raises(stagecost.CostError, match="ires_end"):
        stagecost.step_figures(stagecost.parse(text))
    print("stagecost: a step without ires_end refused")


def test_sweep_figures_and_short_sweep(decks):
    figures = stagecost.sweep_figures(stagecost.parse(render(decks["sweep"])))
    assert figures["points"] == 15 and len(figures["readings"]) == 15
    with pytest.raises(stagecost.CostError, match="14 points"):
        stagecost.sweep_figures(stagecost.parse(render(decks["sweep"], points=14)))
    text = re.sub(r"^i\(vam2\)\[14\] = .*\n", "", render(decks["sweep"]), flags=re.M)
    with pytest.raises(stagecost.CostError, match=r"i\(vam2\)\[14\]"):
        stagecost.sweep_figures(stagecost.parse(text))
    print("stagecost: the sweep reads 15 points and refuses 14 or a missing reading")


def test_inputs_against_sweep(decks):
    sweep = stagecost.sweep_figures(stagecost.parse(render(decks["sweep"])))
    inputs = stagecost.inputs_figures(stagecost.parse(render(decks["inputs"])))
    assert inputs["iterations"] == 15 * 9 and inputs["largest"] == 9
    assert stagecost.balance_gap(sweep, inputs) == 0
    print("stagecost: 15 input states read against the sweep")


def test_post_prints_totals(decks, tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(render(decks["inputs"]))
    stagecost.post(log)
    printed = capsys.readouterr().out
    assert "iterations = 135" in printed and "elapsed_s = 9.5" in printed
    log.write_text("Circuit: * nothing\n")
    with pytest.raises(stagecost.CostError):
        stagecost.post(log)
    print("stagecost: post totals read, an empty log refused")


# deck texts

def control(deck):
    return [line.strip() for line in deck.split(".control", 1)[1].split(".endc", 1)[0].split("\n")]


def test_warm_deck_one_state(decks):
    lines = control(decks["warm"])
    assert lines.count("op") == 1 and lines.count("reset") == 1
    assert lines.index("reset") < lines.index("op")
    assert [line for line in lines if line.startswith('echo "state')] == ['echo "state trip8"']
    assert ".param in_lsb=128" in decks["warm"]
    print("stagecost: the warm deck solves trip8 once, after the reset that sets its node set")


def test_reset_deck_one_reset_between_states(decks):
    lines = control(decks["reset"])
    assert lines.count("op") == 2 and lines.count("reset") == 2
    assert stagecost.resets_before(decks["reset"], "trip9") - stagecost.resets_before(decks["reset"], "trip8") == 1
    between = lines[lines.index('echo "mark swapping"'):lines.index('echo "mark reset"')]
    assert between.count("reset") == 1 and "alterparam in_lsb=144" in between
    print("stagecost: the reset deck solves trip9 one reset after trip8")


def test_inputs_deck_resets_and_swaps_only_the_input(decks, table):
    lines = control(decks["inputs"])
    assert lines.count("op") == 15 and lines.count("reset") == 15
    assert stagecost.resets_before(decks["inputs"], "in240") - stagecost.resets_before(decks["inputs"], "in16") == 14

    # the first move adds the first state's shift to every node set, later ones change the input alone
    moves = "\n".join(lines).split('echo "state ')[1:-1]
    swapped = [[line.split()[1].split("=")[0] for line in move.split("\n") if line.startswith("alterparam")]
               for move in moves]
    nodes = {st.parameter(node) for node in table["weight0"]}
    assert set(swapped[0]) == nodes | {"in_lsb"}
    assert swapped[1:] == [["in_lsb"]] * 13
    print("stagecost: 15 input states, 14 resets between them, only in_lsb swapped after the first")


def test_sweep_deck(decks, table):
    deck = decks["sweep"]
    lines = control(deck)
    assert stagecost.swept_points(deck) == 15
    assert "dc Vctl 16 240 16" in lines
    assert "Bctl" not in deck and lines.count("reset") == 1 and lines.index("reset") < lines.index("dc Vctl 16 240 16")
    assert re.search(r"^Vctl ctl 0 16$", deck, re.M)
    assert sum(1 for line in lines if line.startswith("print ")) == 15
    parameters = dict(re.findall(r"^\.param (ns_\w+)=(\S+)$", deck, re.M))
    assert parameters == {st.parameter(node): f"{volts:.5g}" for node, volts in table["weight0"].items()}
    assert len(re.findall(r"^\.nodeset v\(\S+\)=\{ns_\w+\}$", deck, re.M)) == len(parameters)
    for k in range(1, 5):
        assert f"Gh{k} ha{k} 0 value={{0.1*(v(ha{k}) - v(xdut.xcmp{k}.rpl) - 0.05)}}" in deck
    assert "Ghres har 0 value={0.1*(v(har) - 1.6)}" in deck
    print("stagecost: the dc deck sweeps 15 points from weight0's node set")


@pytest.mark.parametrize("tolerance", stagecost.TOLERANCES)
def test_step_deck(decks, tolerance):
    deck = decks[stagecost.step_bench(tolerance)]
    assert re.findall(r"^\.option reltol=(\S+)$", deck, re.M) == [f"{tolerance:g}"]
    lines = control(deck)
    assert lines.count("op") == 1 and lines.count("reset") == 2
    assert ".param in_lsb=127.5" in deck and 'echo "state below"' in lines
    tran = lines.index("tran 0.1u 41u 0 1u")
    assert "alterparam in_step=1" in lines[lines.index("op"):tran] and lines[tran - 1] == "reset"
    print(f"stagecost: step deck at reltol={tolerance:g}")


def test_committed_stage_deck_reaches_trip8_after_eight_moves():
    text = stagecost.committed("HEAD", stagecost.STAGE_DECK)
    nodesets = stagecost.committed("HEAD", st.NODESETS)
    assert stagecost.resets_before(text, "trip8") - stagecost.resets_before(text, "start") == 8
    table = {}
    for line in nodesets.split("\n"):
        words = line.split()
        if words and words[0] == "node":
            states = words[1:]
        elif words and not line.startswith("#"):
            for state, value in zip(states, words[1:]):
                table.setdefault(state, {})[words[0]] = float(value)
    assert stagecost.written_from(text, table, "start")
    print("stagecost: the committed stage deck solves trip8 eight resets after start")


def test_no_redirection_in_control_lines(decks):
    for name, deck in decks.items():
        found = [line for line in control(deck) if re.search(r"[<>]", line)]
        assert not found, f"{name}: {found[0]}"
    assert "let cold = ($temp lt 27) * (27 - $temp) / 67" in control(decks["warm"])
    print(f"stagecost: no < or > in the control lines of {len(decks)} decks")


def test_configuration_names_every_bench(decks):
    text = stagecost.configuration("build/stagecost/decks", list(decks) + ["stage"])
    names = re.findall(r'^name = "(\w+)"$', text, re.M)
    assert names == ["stagecost", *decks, "stage"]
    assert 'include = "signoff/primitives.limits.toml"' in text
    assert 'parasitics = "rc"' in text and 'cells = ["comparator", "stage1"]' in text
    assert 'post = "python3 -m spangen.adc.stagepost"' in text
    print(f"stagecost: configuration with {len(names) - 1} benches")
