# The wrdata reader that the sizing and review benches share.

import pytest

from grapl.waves import WaveError, read_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_any_columns_after_the_scale(tmp_path):
    wave = read_wrdata(write(tmp_path / "w.dat", "time v(a) i(v1)\n0 0 1e-9\n1e-6 0.5 2e-9\n"))
    assert list(wave) == ["time", "v(a)", "i(v1)"]
    assert wave["i(v1)"][1] == 2e-9


def test_named_columns_and_another_scale(tmp_path):
    wave = read_wrdata(write(tmp_path / "w.dat", "v-sweep I(VX)\n0 1e-9\n0.5 2e-9\n"), ["i(vx)"], "v-sweep")
    assert wave["I(VX)"][0] == 1e-9


@pytest.mark.parametrize("text", [
    "",
    "v(a) time\n0 0\n1 1\n",
    "time v(a)\n0 0\n",
    "time v(a)\n0 0\n1e-6\n",
    "time v(a)\n0 0\n1e-6 zero\n",
    "time v(a)\n0 0\n1e-6 inf\n",
    "time v(a)\n1e-6 0\n1e-6 1\n",
    "time v(a)\n2e-6 0\n1e-6 1\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path / "w.dat", text))


def test_wrong_names_fail(tmp_path):
    with pytest.raises(WaveError, match="header"):
        read_wrdata(write(tmp_path / "w.dat", "time v(a)\n0 0\n1 1\n"), ["v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_wrdata(tmp_path / "none.dat")
