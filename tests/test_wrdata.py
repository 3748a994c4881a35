import numpy as np
import pytest

from cauvet import spice


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def test_read_wrdata_known_columns(tmp_path):
    rows = [(t, 2 * t, t, 3 * t) for t in (0.0, 1e-12, 2e-12)]
    write(tmp_path / "waves.txt", rows)
    waves = spice.read_wrdata(tmp_path / "waves.txt", ["a", "b"])
    assert np.allclose(waves["time"], [0, 1e-12, 2e-12], rtol=0, atol=1e-24)
    assert np.allclose(waves["a"], [0, 2e-12, 4e-12], rtol=0, atol=1e-24)
    assert np.allclose(waves["b"], [0, 3e-12, 6e-12], rtol=0, atol=1e-24)


@pytest.mark.parametrize("order", [1, -1])
def test_read_wrdata_keeps_the_first_of_a_repeated_point(tmp_path, order):
    # the repeated point at 1 ps carries another value, and the names are read in either order
    rows = [(0.0, 0.0, 0.0, 5.0), (1e-12, 1.0, 1e-12, 6.0), (1e-12, 9.0, 1e-12, 9.0), (2e-12, 2.0, 2e-12, 7.0)]
    write(tmp_path / "waves.txt", rows)
    names = ["a", "b"][::order]
    waves = spice.read_wrdata(tmp_path / "waves.txt", names)
    assert waves["time"].size == 3
    first, second = (waves["a"], waves["b"]) if order == 1 else (waves["b"], waves["a"])
    assert list(first) == [0.0, 1.0, 2.0]
    assert list(second) == [5.0, 6.0, 7.0]


def test_read_wrdata_backwards_time_fails(tmp_path):
    write(tmp_path / "waves.txt", [(0.0, 0.0), (2e-12, 1.0), (1e-12, 2.0)])
    with pytest.raises(spice.SimulationError, match="backwards"):
        spice.read_wrdata(tmp_path / "waves.txt", ["a"])


@pytest.mark.parametrize("text", ["0 1 2\n1 2 3\n", "0 x\n", ""])
def test_read_wrdata_garbled_fails(tmp_path, text):
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(tmp_path / "waves.txt", ["a"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "waves.txt", ["a"])
