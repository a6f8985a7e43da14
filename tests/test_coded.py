# ---------------------------------------------------------------------------
# test_coded.py: benches at the corner's trimmed code, shared settle block
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from hutir import coded, trim
from hutir.coded import REPORTS, CodedError, coded_deck
from hutir.settled import SettleError
from rawcases import write_raw
from trimcases import BEST_CODE, fake_ngspice

ROOT = Path(__file__).resolve().parent.parent

DECK = """* test bench
.include spice/hutir.spice
rtc4  tc4  vdd  10k
rtc3  tc3  0    10k
rtc2  tc2  0    10k
rtc1  tc1  0    10k
rtc0  tc0  0    10k
.include benches/settle.inc
.end
"""

SETTLED = ("operating", "startup", "line", "ripple", "stability", "mismatch", "noise",
           "trim_step")


def pins(text):
    return dict(re.findall(r"^rtc(\d)\s+tc\d\s+(\S+)\s+10k", text, re.M))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code, levels", [
    (5,  {"4": "0", "3": "0", "2": "vdd", "1": "0", "0": "vdd"}),
    (26, {"4": "vdd", "3": "vdd", "2": "0", "1": "vdd", "0": "0"}),
])
def test_deck_pins_follow_the_code(code, levels):
    deck = coded_deck(DECK, "/run/header.spice", "/run/cells.spice", code)
    assert pins(deck) == levels


def test_deck_takes_signoff_files_and_absolute_includes():
    lines = coded_deck(DECK, "/run/header.spice", "/run/cells.spice", 16).splitlines()
    assert lines[:3] == ["* test bench", ".include /run/header.spice",
                         ".include /run/cells.spice"]
    assert f".include {ROOT / 'spice' / 'hutir.spice'}" in lines
    assert f".include {ROOT / 'benches' / 'settle.inc'}" in lines


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("rtc2  tc2  0    10k\n", ""),
    lambda text: text.replace("rtc2  tc2  0    10k\n", "rtc2  tc2  0    10k\nrtc2  tc2  0    10k\n"),
    lambda text: text.replace("rtc1  tc1  0    10k", "rtc1  tc1  0    22k"),
    lambda text: text.replace("benches/settle.inc", "benches/nosuchfile.inc"),
])
def test_deck_that_cannot_be_coded_fails(damage):
    with pytest.raises(CodedError):
        coded_deck(damage(DECK), "/run/header.spice", "/run/cells.spice", 16)


@pytest.mark.parametrize("bench", REPORTS)
def test_coded_benches_hold_five_pins(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert pins(text) == {"4": "vdd", "3": "0", "2": "0", "1": "0", "0": "0"}
    assert pins(coded_deck(text, "h.spice", "n.spice", 9)) == {
        "4": "0", "3": "vdd", "2": "0", "1": "0", "0": "vdd"}


# ---------------------------------------------------------------------------
# Shared settle block
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", SETTLED)
def test_settled_benches_include_the_block_once(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.count(".include benches/settle.inc") == 1
    # Its own control section follows the block's, which ngspice runs first
    assert text.find(".include benches/settle.inc") < text.find(".control") or ".control" not in text
    for copy in ("alterparam powered", "write settled.raw", ".nodeset", "ns_vp"):
        assert copy not in text


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def fake_bench(written):
    """Stands in for ngspice in the searches and records the bench's own deck."""
    search = fake_ngspice()

    def run(folder, text):
        if folder.name.startswith("search"):
            search(folder, text)
        else:
            written.append(text)
    return run


def test_bench_runs_at_the_trimmed_code(monkeypatch, capsys, signoff_run):
    written = []
    monkeypatch.setattr(trim, "run_ngspice", fake_bench(written))
    monkeypatch.setattr(coded, "run_ngspice", fake_bench(written))
    monkeypatch.setitem(REPORTS, "ripple", lambda folder: ["ripple_pct_per_v = 12.5"])
    monkeypatch.setattr("sys.argv", ["coded", "ripple"])
    coded.main()
    output = capsys.readouterr().out.splitlines()
    assert output == ["ripple_pct_per_v = 12.5", f"code = {BEST_CODE}"]
    assert len(written) == 1
    # Code 12 is 01100
    assert pins(written[0]) == {"4": "0", "3": "vdd", "2": "vdd", "1": "0", "0": "0"}


@pytest.mark.parametrize("argv", [["coded"], ["coded", "nosuchbench"], ["coded", "ripple"]])
def test_bench_failure_exits_without_figures(monkeypatch, capsys, signoff_run, argv):
    monkeypatch.setattr(trim, "run_ngspice", fake_bench([]))
    monkeypatch.setattr(coded, "run_ngspice", fake_bench([]))

    def unsettled(folder):
        raise SettleError("power-up: last fifth drifts by 0.5%")
    monkeypatch.setitem(REPORTS, "ripple", unsettled)
    monkeypatch.setattr("sys.argv", argv)
    with pytest.raises(SystemExit) as exit_info:
        coded.main()
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# Start-up after a search that did not settle
# ---------------------------------------------------------------------------

def slow_search(log="clean run\n", codes=32):
    """A search whose power-up at 0 C is still rising at 400 ms."""
    search = fake_ngspice()

    def run(folder, text):
        search(folder, text)
        (folder / "run.log").write_text(log)
        if folder.name == "search_0c":
            time = np.linspace(1e-7, 400e-3, 2001)
            write_raw(folder / "powerup.raw", "Transient Analysis",
                      {"time": time, "i(vmeas)": 5e-9 * (1 - np.exp(-time / 0.2))})
            plots = (folder / "search.raw").read_text().split("Title:")[1:]
            (folder / "search.raw").write_text("".join("Title:" + plot
                                                       for plot in plots[:codes]))
    return run


def run_bench(monkeypatch, bench, search, written):
    def run(folder, text):
        if folder.name.startswith("search"):
            search(folder, text)
        else:
            written.append(text)
    monkeypatch.setattr(trim, "run_ngspice", run)
    monkeypatch.setattr(coded, "run_ngspice", run)
    monkeypatch.setitem(REPORTS, bench, lambda folder: [f"{bench}_figure = 1"])
    monkeypatch.setattr("sys.argv", ["coded", bench])
    coded.main()


def test_startup_after_an_unsettled_search_runs_at_code_16(monkeypatch, capsys, signoff_run):
    written = []
    run_bench(monkeypatch, "startup", slow_search(), written)
    output = capsys.readouterr().out.splitlines()
    assert output[1:] == ["startup_figure = 1", "code = 16"]
    assert output[0].startswith("note: the trim search's power-up at 0 C had not settled")
    assert pins(written[0]) == {"4": "vdd", "3": "0", "2": "0", "1": "0", "0": "0"}


@pytest.mark.parametrize("search", [
    slow_search(log="Error: no such vector\n"),
    slow_search(codes=31),
])
def test_startup_after_a_broken_search_fails(monkeypatch, capsys, signoff_run, search):
    with pytest.raises(SystemExit) as exit_info:
        run_bench(monkeypatch, "startup", search, [])
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench", ["line", "ripple", "stability"])
def test_other_benches_after_an_unsettled_search_fail(monkeypatch, capsys, signoff_run, bench):
    with pytest.raises(SystemExit) as exit_info:
        run_bench(monkeypatch, bench, slow_search(), [])
    assert "drifts" in str(exit_info.value.code)
    assert capsys.readouterr().out == ""


def test_startup_after_a_settled_search_that_fails_fails(monkeypatch, capsys, signoff_run):
    # Every code off its settled state leaves nothing to pick
    override = {0: {code: (20e-9, 1e-16) for code in range(32)}}
    search = fake_ngspice(override)

    def logged(folder, text):
        search(folder, text)
        (folder / "run.log").write_text("clean run\n")
    with pytest.raises(SystemExit) as exit_info:
        run_bench(monkeypatch, "startup", logged, [])
    assert exit_info.value.code not in (0, None)


def test_drawn_top_leaves_out_the_schematic_top():
    plain = coded_deck(DECK, "/run/header.spice", "/run/cells.spice", 16)
    drawn = coded_deck(DECK, "/run/header.spice", "/run/cells.spice", 16, top_given=True)
    top = str(ROOT / "spice" / "hutir.spice")
    assert f".include {top}" in plain.splitlines()
    assert f".include {top}" not in drawn.splitlines()
    assert f"* .include spice/hutir.spice" in drawn.splitlines()


def test_drawn_top_takes_flat_names():
    deck = DECK.replace(".include benches/settle.inc",
                        "xdut vdd 0 iout tc4 tc3 tc2 tc1 tc0 hutir\n.include benches/settle.inc")
    drawn = coded_deck(deck, "/run/h.spice", "/run/c.spice", 16, top_given=True, top_drawn=True)
    assert "xdut.xstart.seed" not in drawn
    assert "v(xdut.xstart_seed)" in drawn
    probe = coded_deck(DECK, "/run/h.spice", "/run/c.spice", 16, top_given=True, top_drawn=True)
    assert "benches/settle.inc" in probe
