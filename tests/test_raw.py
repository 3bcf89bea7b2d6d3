# Raw file reader tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from opvar.raw import Raw, RawError, read_raw

CASES = Path(__file__).parent / "cases" / "raw"


def write_binary(path: Path, names, table, flags="real", points=None, kind="Binary:",
                 plotname="Transient Analysis"):
    # Write a raw file the way ngspice lays it out
    table = np.asarray(table, dtype="<f8")
    lines = ["Title: made by test", "Date: none", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append(kind)
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())
    return path


DECKS = {"edges.sp": ["edges.raw", "edges_ascii.raw", "edges_two.raw", "edges_ac.raw", "edges_op.raw"],
         "arc.sp": ["arc.raw"]}
WRITTEN = {}


def write_raw_cases(folder: Path) -> Path:
    # Run every deck in one folder with a single thread
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw cases cannot be written")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    for deck, files in DECKS.items():
        print(f"running ngspice on {deck}")
        shutil.copy(CASES / deck, folder / deck)
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=60)
        if done.returncode != 0:
            pytest.fail(f"ngspice failed on {deck} with code {done.returncode}\n"
                        + done.stdout[-2000:] + done.stderr[-2000:])
        missing = [name for name in files if not (folder / name).is_file()]
        if missing:
            pytest.fail(f"ngspice wrote no {', '.join(missing)} from {deck}\n" + done.stdout[-2000:])
    return folder


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory) -> Path:
    # The measurement tests import this fixture, and pytest then holds a second
    # session fixture of the same name. Keep the folder here so the decks run once.
    if "folder" not in WRITTEN:
        WRITTEN["folder"] = write_raw_cases(tmp_path_factory.mktemp("raw_cases"))
    return WRITTEN["folder"]


def test_binary_fixture(raw_cases):
    raw = read_raw(raw_cases / "edges.raw")
    assert raw.names == ["time", "v(a)", "v(b)", "i(va)"]
    assert raw.plots == 1
    assert raw.plotname == "Transient Analysis"
    assert raw.time[0] == 0.0 and raw.time[-1] == pytest.approx(700e-12, abs=1e-24)
    assert raw.time is raw.vectors["time"]

    # Reach vectors by full and bare name in any case
    assert raw["a"] is raw["v(a)"] is raw["V(A)"]
    assert "b" in raw and "n9" not in raw

    # Check pwl corners and the source current sign
    corner = np.flatnonzero(np.isclose(raw.time, 200e-12, rtol=0, atol=1e-24))
    assert raw["b"][corner] == pytest.approx([0.6], abs=1e-12)
    assert raw["a"][corner] == pytest.approx([1.2], abs=1e-12)
    assert np.allclose(raw["i(va)"], -raw["a"] / 1e3, rtol=0, atol=1e-12)


def test_ascii_matches_binary(raw_cases):
    binary = read_raw(raw_cases / "edges.raw")
    ascii = read_raw(raw_cases / "edges_ascii.raw")
    assert ascii.names == binary.names
    for name in binary.names:
        assert np.allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-20), name


def test_first_of_two_plots(raw_cases):
    first = read_raw(raw_cases / "edges.raw")
    both = read_raw(raw_cases / "edges_two.raw")
    assert both.plots == 2
    assert both.names == first.names
    for name in first.names:
        assert np.array_equal(both[name], first[name])


def test_complex_plot_fails(raw_cases):
    with pytest.raises(RawError, match="complex"):
        read_raw(raw_cases / "edges_ac.raw")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_truncated_data_fails(tmp_path, raw_cases):
    data = (raw_cases / "edges.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "short.raw")

    # Cut the file before its data marker
    cut = data.index(b"Binary:")
    (tmp_path / "header.raw").write_bytes(data[:cut])
    with pytest.raises(RawError, match="Binary"):
        read_raw(tmp_path / "header.raw")


def test_truncated_ascii_fails(tmp_path, raw_cases):
    text = (raw_cases / "edges_ascii.raw").read_text()
    (tmp_path / "short.raw").write_text(text[: len(text) // 2])
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "short.raw")


def test_garbled_files_fail(tmp_path, raw_cases):
    data = (raw_cases / "edges.raw").read_bytes()

    # Replace the data marker
    (tmp_path / "marker.raw").write_bytes(data.replace(b"Binary:", b"Bogus:", 1))
    with pytest.raises(RawError, match="Binary"):
        read_raw(tmp_path / "marker.raw")

    # Spoil the point count
    (tmp_path / "count.raw").write_bytes(data.replace(b"No. Points:", b"No. Points: x", 1))
    with pytest.raises(RawError, match="count"):
        read_raw(tmp_path / "count.raw")

    # Drop a required header line
    (tmp_path / "flags.raw").write_bytes(data.replace(b"Flags: real\n", b"", 1))
    with pytest.raises(RawError, match="flags"):
        read_raw(tmp_path / "flags.raw")

    # Bytes that are no raw file at all
    (tmp_path / "noise.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RawError):
        read_raw(tmp_path / "noise.raw")

    # Garbage after the first plot
    (tmp_path / "tail.raw").write_bytes(data + b"\x00\x01garbage\n")
    with pytest.raises(RawError, match="plot 2"):
        read_raw(tmp_path / "tail.raw")


def test_bad_numbers_fail(tmp_path):
    table = [[0.0, 0.0], [1e-12, np.nan]]
    with pytest.raises(RawError, match="non-finite"):
        read_raw(write_binary(tmp_path / "nan.raw", ["time", "v(a)"], table))
    table = [[1e-12, 0.0], [0.0, 1.0]]
    with pytest.raises(RawError, match="monotonic"):
        read_raw(write_binary(tmp_path / "back.raw", ["time", "v(a)"], table))
    table = [[0.0, 0.0], [1e-12, 1.0]]
    with pytest.raises(RawError, match="not time"):
        read_raw(write_binary(tmp_path / "order.raw", ["v(a)", "time"], table))


def test_written_file_reads_back(tmp_path):
    table = [[0.0, 0.1, 0.2], [1e-12, 0.3, 0.4], [2e-12, 0.5, 0.6]]
    raw = read_raw(write_binary(tmp_path / "own.raw", ["time", "V(N1)", "i(vin)"], table))
    assert isinstance(raw, Raw)
    assert raw.names == ["time", "v(n1)", "i(vin)"]
    assert list(raw["n1"]) == [0.1, 0.3, 0.5]
    with pytest.raises(KeyError, match="n2"):
        raw["n2"]


def test_missing_variable_line_fails(tmp_path):
    table = [[0.0, 0.0], [1e-12, 1.0]]
    with pytest.raises(RawError, match="truncated"):
        read_raw(write_binary(tmp_path / "points.raw", ["time", "v(a)"], table, points=3))
    path = write_binary(tmp_path / "vars.raw", ["time", "v(a)"], table)
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(a)\tvoltage\n", b"", 1))
    with pytest.raises(RawError, match="variable line"):
        read_raw(path)


@pytest.mark.parametrize("name, plotname, names, points", [
    ("edges.raw", "Transient Analysis", ["time", "v(a)", "v(b)", "i(va)"], [172]),
    ("edges_ascii.raw", "Transient Analysis", ["time", "v(a)", "v(b)", "i(va)"], [172]),
    ("edges_two.raw", "Transient Analysis", ["time", "v(a)", "v(b)", "i(va)"], [172, 103]),
    ("edges_ac.raw", "AC Analysis", ["frequency", "v(a)"], [3]),
    ("edges_op.raw", "Operating Point", ["v(a)", "v(a)", "v(b)"], [1, 172]),
    ("arc.raw", "Transient Analysis", ["time", "v(a)", "v(b)", "v(y0)", "v(y1)", "v(z0)", "v(z1)", "i(vin)"], [135]),
])
def test_cases_written(raw_cases, name, plotname, names, points):
    # Read the headers directly, because the reader refuses the AC and operating point plots
    data = (raw_cases / name).read_bytes()
    headers = re.findall(rb"Plotname: (.*)\n(?:.*\n)*?No\. Variables: (\d+)\nNo\. Points: (\d+)\n"
                         rb"Variables:\n((?:\t.*\n)+)", data)
    assert [int(count) for _, _, count, _ in headers] == points, name
    title, variables, _, lines = headers[0]
    assert title.decode() == plotname
    assert [line.split("\t")[2].lower() for line in lines.decode().splitlines()] == names
    assert int(variables) == len(names)
    if name not in ("edges_ac.raw", "edges_op.raw"):
        raw = read_raw(raw_cases / name)
        assert raw.names == names and len(raw.time) == points[0]


# Flags and plot kinds

@pytest.mark.parametrize("flags", ["real unpadded", "real log", "real forward", "unpadded", "",
                                   "real complex"])
def test_unhandled_flags_fail(tmp_path, flags):
    table = [[0.0, 0.0], [1e-12, 1.0]]
    print(f"flags {flags!r}")
    with pytest.raises(RawError, match="not handled|complex|header lacks"):
        read_raw(write_binary(tmp_path / "flags.raw", ["time", "v(a)"], table, flags=flags))


def test_unpadded_flag_fails_on_a_real_file(tmp_path, raw_cases):
    data = (raw_cases / "edges.raw").read_bytes()
    (tmp_path / "unpadded.raw").write_bytes(data.replace(b"Flags: real\n", b"Flags: real unpadded\n", 1))
    with pytest.raises(RawError, match="'real unpadded' are not handled"):
        read_raw(tmp_path / "unpadded.raw")


@pytest.mark.parametrize("flags", ["real", "real padded", "Real"])
def test_handled_flags_pass(tmp_path, flags):
    table = [[0.0, 0.0], [1e-12, 1.0]]
    raw = read_raw(write_binary(tmp_path / "flags.raw", ["time", "v(a)"], table, flags=flags))
    assert list(raw["a"]) == [0.0, 1.0]


def test_operating_point_ahead_of_the_transient_fails(raw_cases):
    with pytest.raises(RawError, match="first plot is 'Operating Point', not a transient"):
        read_raw(raw_cases / "edges_op.raw")


def test_first_plot_of_another_kind_fails(tmp_path):
    table = [[0.0, 0.0], [0.1, 1.0]]
    path = write_binary(tmp_path / "dc.raw", ["time", "v(a)"], table, plotname="DC transfer characteristic")
    with pytest.raises(RawError, match="not a transient"):
        read_raw(path)
