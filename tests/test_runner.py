import resource
from concurrent.futures import ThreadPoolExecutor

import pytest

from ravic.sizing import runner


def test_figures_keep_the_last_value_and_skip_other_lines():
    text = "step = 1.0e-3\nnoise line\nstep = 2e-3\nlevel 3 fine 1e-3\nbad = 1.2.3\n"
    assert runner.figures(text) == {"step": 2e-3}


def test_corners_of_the_locked_limits():
    found = runner.corners()
    assert set(found) == {"tt", "slow_hot", "fast_cold"}
    assert found["slow_hot"].process == "ss" and found["slow_hot"].res == "high"
    assert found["fast_cold"].vdd > found["tt"].vdd > found["slow_hot"].vdd


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runner.corners(root=tmp_path)


def test_unknown_kit_has_no_models():
    with pytest.raises(runner.RunError, match="nokit"):
        runner.header(runner.corners()["tt"], kit="nokit")


def test_missing_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "PDK_ROOT", tmp_path)
    with pytest.raises(runner.RunError, match="model file missing"):
        runner.header(runner.corners()["tt"])


def test_missing_figure_fails(tmp_path):
    result = runner.Result(runner.corners()["tt"], tmp_path, "", {})
    with pytest.raises(runner.RunError, match="step"):
        result["step"]


def test_ngspice_error_fails(tmp_path):
    deck = "* broken deck\nXbad a b nosuchcell\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(runner.RunError):
        runner.run(deck, runner.corners()["tt"], tmp_path)


def test_inverter_runs_at_every_corner(tmp_path):
    deck = (
        "* inverter at each corner\n"
        "Vdd vdd 0 {vdd}\n"
        "Va a 0 pwl(0 0 1n 0 1.1n {vdd})\n"
        "XMN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
        ".control\ntran 10p 2n\nlet ystart = v(y)[0]\nlet yend = v(y)[length(v(y))-1]\nprint ystart yend\n.endc\n.end\n"
    )
    for name, corner in runner.corners().items():
        result = runner.run(deck, corner, tmp_path / name)
        assert result["ystart"] == pytest.approx(corner.vdd, abs=1e-3)
        assert abs(result["yend"]) < 1e-3


SLOW_DECK = (
    "* inverter chain run long enough to take a measurable time\n"
    "Vdd vdd 0 {vdd}\n"
    "Va a 0 pulse(0 {vdd} 0 50p 50p 0.5n 1n)\n"
    "XMN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
    ".control\ntran 1p 300n\nlet yend = v(y)[length(v(y))-1]\nprint yend\n.endc\n.end\n"
)


def test_seconds_are_each_runs_own(tmp_path):
    corner = runner.corners()["tt"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    alone = runner.run(SLOW_DECK, corner, tmp_path / "alone")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    assert alone.seconds > 0.05
    assert alone.seconds == pytest.approx(measured, rel=0.05, abs=0.02)

    # two at once in threads: each counts its own ngspice, and together they make the whole
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        pair = list(pool.map(lambda name: runner.run(SLOW_DECK, corner, tmp_path / name), ("first", "second")))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    assert sum(result.seconds for result in pair) == pytest.approx(measured, rel=0.05, abs=0.02)
    for result in pair:
        assert result.seconds < 1.5 * alone.seconds + 0.05
