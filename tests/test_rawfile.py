import subprocess

import numpy
import pytest

from jerrail import rawfile


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + numpy.asarray(rows, dtype="<f8").tobytes())


def test_reads_columns_by_name(tmp_path):
    rows = [[0.0, 0.1, -1.0], [1e-9, 0.2, -2.0], [2e-9, 0.3, -3.0]]
    write_raw(tmp_path / "a.raw", ["time", "v(vout)", "i(vvin)"], rows)
    data = rawfile.read(tmp_path / "a.raw")
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["v(vout)"]) == [0.1, 0.2, 0.3]
    assert list(data["i(vvin)"]) == [-1.0, -2.0, -3.0]


def test_reads_a_file_that_ngspice_wrote(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nv1 in 0 pulse(0 1 0 1p 1p 1 2)\nr1 in out 1k\nc1 out 0 1n\n"
                    ".control\nset num_threads=1\ntran 10n 3u\nwrite rc.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    data = rawfile.read(tmp_path / "rc.raw")
    # one time constant after the step the output is 1 - 1/e
    assert numpy.interp(1e-6, data["time"], data["v(out)"]) == pytest.approx(1 - numpy.exp(-1), abs=0.01)


def test_short_body_fails(tmp_path):
    write_raw(tmp_path / "b.raw", ["time", "v(a)"], [[0, 1], [1, 2]], points=5)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "b.raw")


def test_ascii_or_missing_header_fails(tmp_path):
    (tmp_path / "c.raw").write_text("Title: x\nValues:\n0 0 1\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "c.raw")
    (tmp_path / "d.raw").write_bytes(b"Binary:\n" + bytes(16))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "d.raw")
