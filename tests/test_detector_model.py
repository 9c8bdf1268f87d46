import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

CASES = Path(__file__).parent / "cases"
KNOTS = list(range(-32, 33, 4))
RESIDUALS = [
    [-28, -18, -8, -4.5, -2, -2, -1.5, 1, 0, 2.5, 2.5, 5, 4.5, 6, 7.5, 8.5, 10],
    [-30.5, -19.3, -8.1, -4.7, -2.2, -2.3, -1.4, 1.2, -0.1, 2.4, 2.5, 5.1, 4.6, 6.2, 7.5, 8.6, 10.3],
    [-33, -22, -10, -5, -3, -2.5, -1, 1.5, 0.5, 2, 2, 4, 4, 5, 6, 7, 8],
]
RESETS = [41.0, 37.1, 33.0]
BOUND_PERIODS = 0.236
WINDOW_PS = 17.8


def parameter_file(folder):
    params = fit.read_svh(ROOT / "model" / "params" / "tt.svh")
    params["LINE_FREQ_GHZ"] = np.reshape(params["LINE_FREQ_GHZ"], (16, -1)).tolist()
    params.update({"DET_FREQS": 3, "DET_FREQ_GHZ": [3.2, 4.0, 4.8], "DET_POINTS": len(KNOTS),
                   "DET_ERROR_PS": KNOTS, "DET_WIDTH_PS": RESIDUALS, "DET_RESET_PS": RESETS,
                   "DET_GAIN": [1.2, 1.24, 1.3], "DET_BOUND_PERIODS": BOUND_PERIODS,
                   "DET_WINDOW_PS": WINDOW_PS, "DET_OFFSET_PS": 0.0, "DET_JITTER_PS": 2.0})
    path = folder / "params.svh"
    path.write_text(fit.svh_text(params, folder))
    return path


def python_pulses(error_ps, frequency_ghz):
    """UP and DN widths in ps of fit.pulses at a frequency, interpolated as the model does."""
    share = np.interp(frequency_ghz, [3.2, 4.0, 4.8], [0, 1, 2])
    low = min(int(share), 1)
    weight = share - low
    residual_row = (1 - weight) * np.array(RESIDUALS[low]) + weight * np.array(RESIDUALS[low + 1])
    reset = (1 - weight) * RESETS[low] + weight * RESETS[low + 1]
    error = np.asarray(error_ps) * 1e-12
    residual = fit.hat_basis(error, np.array(KNOTS) * 1e-12) @ (residual_row * 1e-12)
    bound = BOUND_PERIODS / frequency_ghz * 1e-9
    up, down, _ = fit.pulses(error, reset * 1e-12, bound, residual)
    return up * 1e12, down * 1e12


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("frequency_ghz", [3.2, 3.6, 4.0, 4.8, 5.2])
def test_model_detector_follows_the_fitted_structure(tmp_path, frequency_ghz):
    params = parameter_file(tmp_path)
    binary = tmp_path / "detector.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DBRIM_PARAMS=\"{params}\"", "-o", str(binary),
                    str(ROOT / "model" / "brimdll_detector.sv"), str(CASES / "detector_tb.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary), "+det_jitter=0",
                             f"+freq_ghz={frequency_ghz}"],
                            capture_output=True, text=True, check=True).stdout
    assert "RUN_DONE" in output
    rows = np.array([[float(v) for v in row] for row in
                     re.findall(r"^window (\S+) (\S+) (\S+) (\d)$", output, re.M)])
    error, up, down, err = rows.T
    expected_up, expected_down = python_pulses(error, frequency_ghz)
    assert up == pytest.approx(expected_up, abs=1e-3)
    assert down == pytest.approx(expected_down, abs=1e-3)
    assert list(err) == [float(abs(e) > WINDOW_PS) for e in error]
    assert re.search(r"^empty 1$", output, re.M)
    assert re.search(r"^held 1$", output, re.M)
