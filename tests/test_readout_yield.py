import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("readout_yield", ROOT / "scripts" / "readout_yield.py")
readout_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readout_yield)

DRAW = {
    "errors": 0.0,
    "current_ma_main": 36.0, "current_sim_ma_main": 36.0,
    "current_ma_aux": 2.0, "current_sim_ma_aux": 2.0,
    "current_ma_drv": 12.0, "current_sim_ma_drv": 12.0,
}


def post_log(path, figures):
    path.write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))
    return path


def test_reads_a_post_log(tmp_path):
    figures = readout_yield.read_figures(post_log(tmp_path / "post.log", dict(DRAW, errors=2.0)))
    assert figures["errors"] == 2
    assert figures["current_ma_aux"] == 2.0


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(readout_yield.YieldError, match="no post log"):
        readout_yield.read_figures(tmp_path / "absent.log")
    short = {name: value for name, value in DRAW.items() if name != "current_sim_ma_drv"}
    with pytest.raises(readout_yield.YieldError, match="current_sim_ma_drv"):
        readout_yield.read_figures(post_log(tmp_path / "short.log", short))
    garbled = tmp_path / "garbled.log"
    garbled.write_text("errors = 1x\n")
    with pytest.raises(readout_yield.YieldError, match="not a number"):
        readout_yield.read_figures(garbled)


def test_worst_current_in_both_orders():
    # aux 6% high against drv 4% low, then drv 6% low against aux 4% high
    first = dict(DRAW, current_ma_aux=2.12, current_ma_drv=12.0 * 0.96)
    second = dict(DRAW, current_ma_aux=2.08, current_ma_drv=12.0 * 0.94)
    assert readout_yield.worst_current(first) == ("aux", pytest.approx(6.0))
    assert readout_yield.worst_current(second) == ("drv", pytest.approx(-6.0))


def test_summary_counts_failing_draws():
    draws = [("sample_1", DRAW), ("sample_2", dict(DRAW, errors=1.0, current_ma_main=36.0 * 1.07))]
    lines = readout_yield.summarize(draws)
    assert "draws = 2" in lines
    assert "passing = 1" in lines
    assert "failing sample_2: 1 errors, worst main +7.00%" in lines
    with pytest.raises(readout_yield.YieldError):
        readout_yield.summarize([])
