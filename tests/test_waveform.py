import numpy as np
import pytest

from brimdll.waveform import crossings, load_wrdata
from conftest import write_wrdata


# reading wrdata

def test_load_two_vectors(cases):
    data = load_wrdata(cases / "two_vectors.txt", ["a", "b"])
    t, a = data["a"]
    _, b = data["b"]
    assert list(data) == ["a", "b"]
    np.testing.assert_array_equal(t, [0, 1e-12, 2.5e-12, 6e-12, 7e-12, 9.5e-12])
    np.testing.assert_array_equal(a, [0, 0.35, 0.7, 0.7, 0.35, 0])
    np.testing.assert_array_equal(b, [0.7, 0.65, 0.35, 0, 0, 0.35])


def test_load_round_trip(tmp_path):
    t = np.cumsum(np.linspace(1e-13, 3e-13, 50))
    write_wrdata(tmp_path / "clk.txt", t, np.sin(t * 1e12), np.cos(t * 1e12))
    data = load_wrdata(tmp_path / "clk.txt", ["x", "y"])
    np.testing.assert_allclose(data["y"][1], np.cos(t * 1e12), rtol=1e-7)


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.txt", "empty"),
        ("truncated.txt", "line 6 has 3 columns where the first has 4"),
        ("text_line.txt", "line 4: .doAnalyses:. is not a number"),
        ("time_backwards.txt", "does not increase at data row 4"),
        ("nan_value.txt", "NaN"),
        ("time_columns_differ.txt", "time column of b"),
    ],
)
def test_load_refuses_bad_file(cases, name, message):
    with pytest.raises(ValueError, match=message):
        load_wrdata(cases / name, ["a", "b"])


@pytest.mark.parametrize("names", [["a"], ["a", "b", "c"]])
def test_load_refuses_wrong_vector_count(cases, names):
    with pytest.raises(ValueError, match="columns"):
        load_wrdata(cases / "two_vectors.txt", names)


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        load_wrdata(tmp_path / "absent.txt", ["a"])


def test_load_refuses_repeated_names(cases):
    with pytest.raises(ValueError, match="repeat"):
        load_wrdata(cases / "two_vectors.txt", ["a", "a"])


# crossings

TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 2.0, 0.0, 2.0, 0.0]


def test_crossings_rise_and_fall():
    np.testing.assert_allclose(crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall"), [1.75, 3.75])
    np.testing.assert_allclose(
        crossings(TRIANGLE_T, TRIANGLE_V, 1.5, "both"), [0.75, 1.25, 2.75, 3.25]
    )


def test_crossings_default_is_rise():
    np.testing.assert_allclose(crossings(TRIANGLE_T, TRIANGLE_V, 1.5), [0.75, 2.75])


def test_crossings_on_a_sample_counts_once():
    np.testing.assert_array_equal(crossings([0, 1, 2], [0, 1, 2], 1.0, "both"), [1.0])


def test_crossings_of_uneven_sine():
    t = np.sort(np.random.default_rng(3).uniform(0, 10e-9, 20000))
    v = np.sin(2 * np.pi * 1e9 * t)
    rises = crossings(t, v, 0.0, "rise")
    np.testing.assert_allclose(rises, np.arange(1, 10) * 1e-9, atol=1e-15)


@pytest.mark.parametrize(
    "t, v, edge, message",
    [
        ([], [], "rise", "at least 2"),
        ([0, 1, 2], [0, 1], "rise", "3 points but value has 2"),
        ([0, 2, 1], [0, 1, 0], "rise", "increase"),
        ([0, 1, 2], [0, np.nan, 0], "rise", "NaN"),
        ([0, 1, 2], [0, 1, 0], "up", "edge must be"),
    ],
)
def test_crossings_refuse_bad_input(t, v, edge, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5, edge)
