import pytest

from measure.waveform import WaveformError, read_raw_ascii, read_wrdata

RAW = """Title: * t
Date: x
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
Values:
 0\t0.000000e+00
\t1.000000e+00

 1\t1.000000e-09
\t2.000000e+00

"""


def test_wrdata_columns(tmp_path):
    file = tmp_path / "w.dat"
    file.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    vectors = read_wrdata(str(file))
    assert list(vectors["v(b)"]) == [2.0, 4.0]


def test_wrdata_garbled(tmp_path):
    file = tmp_path / "w.dat"
    file.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(WaveformError):
        read_wrdata(str(file))


def test_wrdata_missing(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(str(tmp_path / "none.dat"))


def test_raw_ascii(tmp_path):
    file = tmp_path / "r.raw"
    file.write_text(RAW)
    vectors = read_raw_ascii(str(file))
    assert list(vectors["v(a)"]) == [1.0, 2.0]


def test_raw_ascii_truncated(tmp_path):
    file = tmp_path / "r.raw"
    file.write_text(RAW.replace("\t2.000000e+00\n", ""))
    with pytest.raises(WaveformError):
        read_raw_ascii(str(file))
