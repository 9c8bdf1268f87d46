import shutil

import pytest

from brimdll.tuningruns import TuningError, read_points


@pytest.fixture
def folder(cases, tmp_path):
    copy = tmp_path / "tt"
    shutil.copytree(cases / "datasheet_tuning", copy)
    return copy


def test_known_points(cases):
    points = read_points(cases / "datasheet_tuning", bands=2)
    assert points[0] == [(0.20, pytest.approx(2.0)), (0.35, pytest.approx(3.125)),
                         (0.50, pytest.approx(4.0))]
    assert points[1] == [(0.20, pytest.approx(2.5)), (0.50, pytest.approx(5.0))]


def test_unfinished_run_fails(folder):
    log = folder / "band01_v5000.log"
    log.write_text(log.read_text().replace("RUN_DONE", ""))
    with pytest.raises(TuningError, match="did not reach its end"):
        read_points(folder, bands=2)


def test_garbled_period_fails(folder):
    log = folder / "band00_v2000.log"
    log.write_text(log.read_text().replace("5.0E-10", "nan"))
    with pytest.raises(TuningError, match="not a number"):
        read_points(folder, bands=2)


def test_missing_end_fails(folder):
    (folder / "band01_v2000.log").unlink()
    with pytest.raises(TuningError, match="band 1 at 0.20 V"):
        read_points(folder, bands=2)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TuningError, match="no such run folder"):
        read_points(tmp_path / "none")


def test_more_bands_than_asked_fail(cases):
    with pytest.raises(TuningError, match="beyond"):
        read_points(cases / "datasheet_tuning", bands=1)
