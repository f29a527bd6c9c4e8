import numpy as np
import pytest
from PIL import Image

from boaquell import plots, raw
from test_post import write_raw

FREQUENCY = np.logspace(4, 8, 81)


def write_psr_runs(runs, vectors=("v(vout_on)", "v(vout_off)")):
    levels = {"v(vout_on)": -26.0, "v(vout_off)": -15.0}
    for corner in plots.CORNERS:
        folder = runs / f"psr_{corner}" / "spec" / "psr" / corner
        folder.mkdir(parents=True)
        for mode in ("fast", "lp"):
            columns = {"frequency": FREQUENCY}
            for vector in vectors:
                columns[vector] = np.full(len(FREQUENCY), 10 ** (levels[vector] / 20), dtype=complex)
            write_raw(folder / f"psr_{mode}_res.raw", "AC Analysis", columns)


def test_psr_plot_from_complete_runs(tmp_path):
    write_psr_runs(tmp_path / "runs")
    path, summary = plots.plot_psr(tmp_path / "runs", tmp_path / "out")
    assert "psr fast tt with enhancer: -26.00 dB at 1 MHz" in summary
    width, height = Image.open(path).size
    assert width <= 900 and height <= 550


def test_missing_raw_file_fails(tmp_path):
    write_psr_runs(tmp_path / "runs")
    (tmp_path / "runs" / "psr_ss_cold" / "spec" / "psr" / "ss_cold" / "psr_lp_res.raw").unlink()
    with pytest.raises(plots.PlotError, match=r"psr_ss_cold/spec/psr/ss_cold\*/psr_lp_res.raw is missing"):
        plots.plot_psr(tmp_path / "runs", tmp_path / "out")


def test_empty_runs_folder_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--replot", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")])
    assert "psr_fast_res.raw is missing" in str(stop.value.code)
    assert not list(tmp_path.glob("out/*.png"))


def test_missing_vector_fails(tmp_path):
    write_psr_runs(tmp_path / "runs", vectors=("v(vout_on)",))
    with pytest.raises(raw.RawError, match=r"no vector 'v\(vout_off\)'"):
        plots.plot_psr(tmp_path / "runs", tmp_path / "out")


def fake_signoff(line, **options):
    failed = "loop" in line
    return plots.subprocess.CompletedProcess(line, 1 if failed else 0, "", "ngspice failed" if failed else "")


@pytest.mark.parametrize("output, whole", [
    (["psr ff_hot_1v6: psr_fast_db=-18.7, psr_lp_db=-18.0", "row psr_fast, missed: -18.7 dB"], True),
    (["psr ff_hot_1v6: ngspice: Error: could not find a valid modelname"], False),
    (["psr ff_hot_1v6: psr_fast_db=-18.7", "psr ff_hot_1v6 vdd=1.6: no line 'name = number' was printed"], False),
    (["row psr_fast, missed: -18.7 dB"], False),
])
def test_missed_row_is_not_a_failed_run(output, whole):
    assert plots._figures_printed("psr", "ff_hot_1v6", output) is whole


def test_failed_simulation_stops_the_plots(tmp_path, monkeypatch):
    gds = tmp_path / "boaquell_core.gds"
    gds.write_bytes(b"")
    monkeypatch.setattr(plots, "GDS", gds)
    monkeypatch.setattr(plots.subprocess, "run", fake_signoff)
    with pytest.raises(SystemExit) as stop:
        plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")])
    assert "loop --corner ss_cold" in str(stop.value.code)
    assert "ngspice failed" in str(stop.value.code)
    assert not list(tmp_path.glob("out/*.png"))
