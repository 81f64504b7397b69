# ==============================================================================
# test_wrdata.py        Shared reader of ngspice wrdata tables
# ==============================================================================

import pathlib

import numpy as np
import pytest

from menip import wrdata

KNOWN = pathlib.Path(__file__).resolve().parent / "cases" / "wrdata_known.dat"


def broken(tmp_path, old, new):
    path = tmp_path / "broken.dat"
    text = KNOWN.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_known_table():
    columns = wrdata.read_table(KNOWN, ["v(b)", "v(a)"])
    assert list(columns["time"]) == pytest.approx([0.0, 1e-10, 2e-10, 3e-10])
    assert list(columns["v(a)"]) == pytest.approx([0.0, 0.1, 0.25, 0.3])
    assert list(columns["v(b)"]) == pytest.approx([1.8, 1.7, 1.55, 1.5])
    exact = wrdata.read_table(KNOWN, ["v(a)", "v(b)", "i(vsup)"], exact=True)
    assert exact["i(vsup)"][-1] == pytest.approx(-4e-3)


def test_header_must_match():
    for names, exact in ((["v(c)"], False), (["v(a)", "v(b)"], True), (["v(b)", "v(a)", "i(vsup)"], True)):
        with pytest.raises(wrdata.TableError):
            wrdata.read_table(KNOWN, names, exact=exact)
    with pytest.raises(wrdata.TableError):
        wrdata.read_table(KNOWN, ["v(a)"], rows=6)


def test_garbled_line_fails(tmp_path):
    for old, new in (("1.60000000e+00", "1.6oooooooe+00"), ("-4.00000000e-03", "")):
        with pytest.raises(wrdata.TableError, match="unparsed|ragged"):
            wrdata.read_table(broken(tmp_path, old, new), ["v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.TableError, match="cannot read"):
        wrdata.read_table(tmp_path / "missing.dat", ["v(a)"])
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(wrdata.TableError):
        wrdata.read_table(empty, ["v(a)"])


def test_non_finite_value_fails(tmp_path):
    for value in ("nan", "inf"):
        with pytest.raises(wrdata.TableError, match="finite"):
            wrdata.read_table(broken(tmp_path, "1.50000000e+00", value), ["v(b)"])


def test_time_out_of_order_fails(tmp_path):
    path = broken(tmp_path, " 3.00000000e-10", " 1.50000000e-10")
    with pytest.raises(wrdata.TableError, match="backwards"):
        wrdata.read_table(path, ["v(a)"])


def test_caller_error_class():
    class Own(ValueError):
        pass

    with pytest.raises(Own):
        wrdata.read_table(KNOWN, ["v(c)"], error=Own)
    assert np.all(np.diff(wrdata.read_table(KNOWN, ["v(a)"])["time"]) > 0)
