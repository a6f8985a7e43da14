# ---------------------------------------------------------------------------
# test_rawfile.py: raw file reader against ngspice output
# ---------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from hutir.rawfile import RawFileError, read_plot, read_raw

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Built-in elements only, so ngspice starts without the PDK. The ramp drives
# rin-cout (tau = 1 ms) and rload, whose current vsense reads.
CIRCUIT = """\
vin    in   0  dc 0.8 ac 1 pwl(0 0 1m 1 2m 0.5)
rin    in   out  1k
cout   out  0    1u
rload  in   load 2k
vsense load 0    0
.options num_threads=1 gmin=1e-15 abstol=1e-15
"""

INTERACTIVE_DECK = f"""\
rawfile test, write command
{CIRCUIT}
.control
tran 20u 2m
ac dec 4 10 10k
op

setplot tran1
set filetype=binary
write tran_binary.raw v(in) v(out) i(vsense)
set filetype=ascii
write tran_ascii.raw v(in) v(out) i(vsense)

setplot ac1
write ac_ascii.raw v(out) i(vsense)
set filetype=binary
write ac_binary.raw v(out) i(vsense)

setplot tran1
write multi_binary.raw v(in) v(out) i(vsense)
set filetype=ascii
write multi_ascii.raw v(in) v(out) i(vsense)

set appendwrite
setplot ac1
write multi_ascii.raw v(out) i(vsense)
setplot op1
write multi_ascii.raw v(in) v(out) i(vsense)
set filetype=binary
setplot ac1
write multi_binary.raw v(out) i(vsense)
setplot op1
write multi_binary.raw v(in) v(out) i(vsense)
.endc
.end
"""

BATCH_DECK = f"""\
rawfile test, batch run
{CIRCUIT}
.tran 20u 2m
.ac dec 4 10 10k
.save v(in) v(out) i(vsense)
.options filetype={{format}}
.end
"""

RC           = 1e-3
RLOAD        = 2e3
BINARY_POINT = 4 * 8


def run_ngspice(folder, deck, *options):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", *options, "deck.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="session")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_ngspice(folder, INTERACTIVE_DECK)
    for format in ("binary", "ascii"):
        run_ngspice(folder, BATCH_DECK.format(format=format),
                    "-r", f"batch_{format}.raw")
    return folder


def header_end(data, marker):
    return data.index(marker) + len(marker)


def check_tran(plot):
    assert plot.name == "Transient Analysis"
    assert plot.variables == ("time", "v(in)", "v(out)", "i(vsense)")
    assert plot.types == ("time", "voltage", "voltage", "current")
    assert not plot.is_complex
    time = plot["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(2e-3, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    ramp = np.interp(time, [0, 1e-3, 2e-3], [0, 1, 0.5])
    np.testing.assert_allclose(plot["v(in)"], ramp, atol=1e-9)
    np.testing.assert_allclose(plot["I(VSENSE)"], ramp / RLOAD, atol=1e-12)
    ramp_top = np.argmin(abs(time - 1e-3))
    assert plot["v(out)"][ramp_top] == pytest.approx(np.exp(-1), abs=1e-3)


def check_ac(plot):
    assert plot.name == "AC Analysis"
    assert plot.is_complex
    frequency = plot.scale
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e4)
    assert len(plot) == 13
    np.testing.assert_allclose(plot["v(out)"], 1 / (1 + 2j * np.pi * frequency * RC),
                               rtol=1e-9)
    np.testing.assert_allclose(plot["i(vsense)"], 1 / RLOAD + 0j, rtol=1e-9)


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("format", ["binary", "ascii"])
def test_transient(raw, format):
    check_tran(read_plot(raw / f"tran_{format}.raw"))


@pytest.mark.parametrize("format", ["binary", "ascii"])
def test_ac(raw, format):
    check_ac(read_plot(raw / f"ac_{format}.raw"))


def test_formats_agree(raw):
    binary = read_plot(raw / "tran_binary.raw")
    ascii = read_plot(raw / "tran_ascii.raw")
    for name in binary.variables:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14)


@pytest.mark.parametrize("format", ["binary", "ascii"])
def test_several_plots(raw, format):
    path = raw / f"multi_{format}.raw"
    plots = read_raw(path)
    assert [plot.name for plot in plots] == [
        "Transient Analysis", "AC Analysis", "Operating Point"]
    check_tran(plots[0])
    check_ac(plots[1])
    point = plots[2]
    assert len(point) == 1
    assert point["v(in)"][0] == pytest.approx(0.8, rel=1e-12)
    assert point["i(vsense)"][0] == pytest.approx(0.8 / RLOAD, rel=1e-12)
    assert read_plot(path, "ac analysis").name == "AC Analysis"
    with pytest.raises(RawFileError):
        read_plot(path)


@pytest.mark.parametrize("format", ["binary", "ascii"])
def test_batch_output(raw, format):
    path = raw / f"batch_{format}.raw"
    check_tran(read_plot(path, "Transient Analysis"))
    check_ac(read_plot(path, "AC Analysis"))


def test_missing_vector(raw):
    with pytest.raises(KeyError):
        read_plot(raw / "tran_binary.raw")["v(nowhere)"]


# ---------------------------------------------------------------------------
# Broken files
# ---------------------------------------------------------------------------

def broken(raw, tmp_path, source, edit):
    data = (raw / source).read_bytes()
    path = tmp_path / "broken.raw"
    path.write_bytes(edit(data))
    return path


def ascii_point(data, index):
    return data.index(f"\n {index}\t".encode()) + 1


TRUNCATIONS = {
    "binary mid point":      ("tran_binary.raw",
                              lambda d: d[:header_end(d, b"Binary:\n") + BINARY_POINT * 40 + 12]),
    "binary whole points":   ("tran_binary.raw",
                              lambda d: d[:header_end(d, b"Binary:\n") + BINARY_POINT * 40]),
    "binary last byte":      ("tran_binary.raw", lambda d: d[:-1]),
    "binary complex":        ("ac_binary.raw", lambda d: d[:-8]),
    "binary second plot":    ("multi_binary.raw", lambda d: d[:-30]),
    "ascii mid point":       ("tran_ascii.raw",
                              lambda d: d[:d.index(b"\n", ascii_point(d, 40) + 5) + 1]),
    "ascii whole points":    ("tran_ascii.raw", lambda d: d[:ascii_point(d, 40)]),
    "ascii mid number":      ("tran_ascii.raw", lambda d: d[:d.rindex(b"e")]),
    "ascii complex":         ("ac_ascii.raw", lambda d: d[:d.rindex(b"e")]),
    "ascii second plot":     ("multi_ascii.raw", lambda d: d.rstrip()[:-30]),
    "ascii batch":           ("batch_ascii.raw", lambda d: d[:d.rindex(b"e")]),
    "header only":           ("tran_binary.raw", lambda d: d[:header_end(d, b"Binary:\n")]),
    "inside header":         ("tran_ascii.raw", lambda d: d[:d.index(b"Flags")]),
    "empty":                 ("tran_ascii.raw", lambda d: b""),
}


@pytest.mark.parametrize("case", TRUNCATIONS)
def test_truncated_file_fails(raw, tmp_path, case):
    path = broken(raw, tmp_path, *TRUNCATIONS[case])
    with pytest.raises(RawFileError):
        read_raw(path)


HEADER_GARBLES = {
    "misspelt key":        (b"No. Points:", b"No. Pints:"),
    "count not a number":  (b"No. Points: ", b"No. Points: x"),
    "more points claimed": (b"No. Points: ", b"No. Points: 1"),
    "unknown type":        (b"Flags: real", b"Flags: quaternion"),
    "two types":           (b"Flags: real", b"Flags: real complex"),
    "missing plot name":   (b"Plotname: Transient Analysis\n", b""),
    "missing flags":       (b"Flags: real\n", b""),
    "missing title":       (b"Title: ", b"Tile: "),
    "extra line":          (b"Flags: real\n", b"Flags: real\nSpeed: fast\n"),
    "variable index":      (b"\t1\tv(in)", b"\t7\tv(in)"),
    "missing variable":    (b"\t3\ti(vsense)\tcurrent\n", b""),
    "repeated vector":     (b"\t2\tv(out)", b"\t2\tv(in)"),
}

VALUE_GARBLES = {
    "garbled value":       (b"\t5.000000000000000e-01\n", b"\t5.0000000x0000000e-01\n"),
    "complex in real":     (b"\t5.000000000000000e-01\n", b"\t5.0e-01,0.0\n"),
    "point index":         (b"\n 7\t", b"\n 8\t"),
}


def replace_once(old, new):
    def edit(data):
        assert old in data, f"{old!r} not in the test file"
        return data.replace(old, new, 1)
    return edit


@pytest.mark.parametrize("case", HEADER_GARBLES)
@pytest.mark.parametrize("format", ["binary", "ascii"])
def test_garbled_header_fails(raw, tmp_path, format, case):
    path = broken(raw, tmp_path, f"tran_{format}.raw", replace_once(*HEADER_GARBLES[case]))
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("case", VALUE_GARBLES)
def test_garbled_value_fails(raw, tmp_path, case):
    path = broken(raw, tmp_path, "tran_ascii.raw", replace_once(*VALUE_GARBLES[case]))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_trailing_bytes_fail(raw, tmp_path):
    path = broken(raw, tmp_path, "tran_binary.raw", lambda d: d + b"\x01\x02junk")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
