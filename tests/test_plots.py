import shutil
from pathlib import Path

import numpy as np
import pytest

from lobar import plots
from lobar.measure import MeasureError
from lobar.startup import ENABLE_S

CASES = Path(__file__).parent / "cases"


def test_sweep_points_leave_out_points_that_do_not_oscillate():
    bands = plots.sweep_points(CASES / "sweep.log")
    assert sorted(bands) == [0, 7]
    assert bands[0] == [(0.0, 75.1, 0.4), (0.9, 75.82, 0.42), (1.8, 76.36, 0.43)]
    assert bands[7] == [(0.9, 73.4, 0.38), (1.8, 73.95, 0.39)]


def test_kvco_of_a_straight_line():
    vtune = np.linspace(0.0, 1.8, 7)
    midpoints, slopes = plots.kvco([(value, 74.0 + 0.75 * value, 0.4) for value in vtune])
    assert midpoints == pytest.approx((vtune[1:] + vtune[:-1]) / 2)
    assert slopes == pytest.approx(np.full(6, 0.75))


def test_kvco_from_the_sweep_log():
    midpoints, slopes = plots.kvco(plots.sweep_points(CASES / "sweep.log")[0])
    assert midpoints == pytest.approx([0.45, 1.35])
    assert slopes == pytest.approx([0.8, 0.6])


def test_supply_points_with_pushing():
    band, points, slope, nearest = plots.supply_points(CASES / "midtune.log")
    assert band == 3
    assert [vcc for vcc, _ in points] == pytest.approx([1.71, 1.755, 1.8, 1.845, 1.89])
    assert points[0][1] == pytest.approx(76.471)
    assert slope == pytest.approx(0.6076)
    assert not nearest


def test_supply_points_at_a_corner_out_of_reach():
    band, points, slope, nearest = plots.supply_points(CASES / "midtune_nearest.log")
    assert band == 0
    assert len(points) == 5
    assert slope == pytest.approx(0.5892)
    assert nearest


def test_phase_noise_lines():
    table = plots.phase_noise(CASES / "model.log")
    assert table.shape == (9, 2)
    assert table[0] == pytest.approx([1e4, -38.49])
    assert table[4] == pytest.approx([1e6, -90.92])


def test_spur_lines():
    table, ripple_mv = plots.fm_spurs(CASES / "model.log")
    assert ripple_mv == pytest.approx(10.0)
    assert table.shape == (6, 3)
    assert table[2] == pytest.approx([1e8, 0.006, -50.46])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.sweep_points(tmp_path / "command.log")
    with pytest.raises(MeasureError):
        plots.supply_points(tmp_path / "command.log")


def test_log_without_data_lines_fails():
    with pytest.raises(MeasureError):
        plots.sweep_points(CASES / "midtune.log")
    with pytest.raises(MeasureError):
        plots.phase_noise(CASES / "sweep.log")


def test_garbled_lines_fail():
    with pytest.raises(MeasureError, match=":2:"):
        plots.sweep_points(CASES / "sweep_garbled.log")
    with pytest.raises(MeasureError, match=":3:"):
        plots.phase_noise(CASES / "model_garbled.log")
    with pytest.raises(MeasureError, match=":5:"):
        plots.fm_spurs(CASES / "model_garbled.log")


def test_midtune_that_did_not_finish_fails(tmp_path):
    log = tmp_path / "command.log"
    lines = (CASES / "midtune.log").read_text().splitlines()
    log.write_text("\n".join(line for line in lines if not line.startswith("pushing")) + "\n")
    with pytest.raises(MeasureError):
        plots.supply_points(log)


def run_folder(root):
    spec = root / "spec"
    for corner in plots.CORNERS:
        for bench, case in (("sweep", "sweep.log"), ("model", "model.log"),
                            ("midtune", "midtune_nearest.log" if corner == "slow_cold" else "midtune.log")):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(CASES / case, folder / "command.log")

    time = np.linspace(0.0, 2e-9, 4001)
    envelope = 0.4 * (1 - np.exp(-np.clip(time - ENABLE_S, 0.0, None) / 0.3e-9))
    output = envelope * np.sin(2 * np.pi * 10e9 * time)
    folder = spec / "startup" / "tt"
    folder.mkdir(parents=True)
    table = np.column_stack([time, 0.9 + output / 2, 0.9 - output / 2])
    np.savetxt(folder / "startup.txt", table, header="time v(outp) v(outn)", comments="")
    return root


def test_main_writes_every_plot(tmp_path):
    run = run_folder(tmp_path / "run")
    target = tmp_path / "doc"
    target.mkdir()
    assert plots.main(["plots", str(run), str(target)]) == 0
    assert sorted(path.name for path in target.iterdir()) == sorted(plots.PLOTS)
    for path in target.iterdir():
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_fails_on_a_missing_corner(tmp_path, capsys):
    run = run_folder(tmp_path / "run")
    (run / "spec" / "model" / "fast_hot" / "command.log").unlink()
    assert plots.main(["plots", str(run), str(tmp_path)]) == 1
    assert "fast_hot" in capsys.readouterr().err
