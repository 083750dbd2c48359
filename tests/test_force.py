import numpy as np
import pytest

from tamset import post
from tamset.measure import MeasurementError

COLUMNS = ["time", "vod", "voc", "isupply", "vbus", "sense", "p2", "relay", "clk"]


def force_table(folder, held=(0.6, -0.6), bus=(0.594, -0.594), release=(3.4e-6, 6.0e-6), common_drift=0.0):
    """Two force-mode holds, sense closing at 3.5 and 6.1 us, with known levels."""
    time = np.arange(0, 6.8e-6, 1e-9)
    sense_edges = (3.5e-6, 6.1e-6)
    vod = np.where(time < 4.8e-6, held[0], held[1])
    sense = np.where(((time >= sense_edges[0]) & (time < 4.5e-6)) | (time >= sense_edges[1]), 1.8, 0.0)
    vbus = np.where(time < 4.8e-6, bus[0], bus[1])
    relay = np.where((time < release[0]) | ((time >= 4.55e-6) & (time < release[1])), 1.0, 0.0)
    p2 = np.full_like(time, 1.8)
    clk = np.where(np.mod(time, 200e-9) < 100e-9, 1.8, 0.0)
    voc = np.full_like(time, 0.9) + common_drift * (time < 1.45e-6)
    isupply = np.full_like(time, 4.6e-4)
    table = np.column_stack([time, vod, voc, isupply, vbus, sense, p2, relay, clk])
    np.savetxt(folder / "force.dat", table, header=" ".join(COLUMNS), comments="")
    (folder / "run.log").write_text("clock_period_ns = 200\n")


def run_force(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.force()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_force_gains_and_bus_loss(tmp_path, monkeypatch, capsys):
    force_table(tmp_path)
    figures = run_force(tmp_path, monkeypatch, capsys)
    assert figures["held_gain"] == pytest.approx(4.0, rel=1e-6)
    assert figures["gain"] == pytest.approx(3.96, rel=1e-6)
    assert figures["bus_loss_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["reading_minus_mv"] == pytest.approx(-594.0, rel=1e-6)


def test_force_gain_sign_follows_the_levels(tmp_path, monkeypatch, capsys):
    force_table(tmp_path, held=(-0.3, 0.3), bus=(-0.297, 0.297))
    figures = run_force(tmp_path, monkeypatch, capsys)
    assert figures["held_gain"] == pytest.approx(-2.0, rel=1e-6)


def test_force_fails_while_the_tester_still_drives(tmp_path, monkeypatch, capsys):
    force_table(tmp_path, release=(3.6e-6, 6.0e-6))
    with pytest.raises(MeasurementError):
        run_force(tmp_path, monkeypatch, capsys)


def test_force_fails_without_its_table(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError):
        run_force(tmp_path, monkeypatch, capsys)


def test_force_fails_before_the_stage_has_settled(tmp_path, monkeypatch, capsys):
    force_table(tmp_path, common_drift=2e-3)
    with pytest.raises(MeasurementError):
        run_force(tmp_path, monkeypatch, capsys)
