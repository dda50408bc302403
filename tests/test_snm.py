# ----------------------------------------------------------------------
# test_snm.py  Butterfly margin on curves with known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from towerwordram import snm
from towerwordram.waves import WaveError

SUPPLY = 1.0


def step_curves(threshold_q, threshold_qb, points=2001):
    """Ideal inverters: qb = step(q) switching at threshold_q, q = step(qb) at threshold_qb."""
    sweep = np.linspace(0, SUPPLY, points)
    forced_q = (sweep, np.where(sweep < threshold_q, SUPPLY, 0.0))
    forced_qb = (np.where(sweep < threshold_qb, SUPPLY, 0.0), sweep)
    return forced_q, forced_qb


def test_ideal_inverters_give_half_the_supply():
    assert snm.read_snm(*step_curves(0.5, 0.5)) == pytest.approx(0.5, abs=0.002)


def test_worst_lobe_in_both_orders():
    assert snm.read_snm(*step_curves(0.4, 0.5)) == pytest.approx(0.4, abs=0.002)
    assert snm.read_snm(*step_curves(0.5, 0.4)) == pytest.approx(0.4, abs=0.002)
    first, second = snm.lobe_margins(*step_curves(0.3, 0.5))
    assert sorted([first, second]) == pytest.approx([0.3, 0.5], abs=0.002)


def test_closed_lobe_gives_no_margin():
    sweep = np.linspace(0, SUPPLY, 2001)
    # both nodes pulled towards q high: the cell can hold only one state
    forced_q = (sweep, np.where(sweep < 0.05, SUPPLY, 0.0))
    forced_qb = (np.where(sweep < 0.95, SUPPLY, 0.0), sweep)
    assert snm.read_snm(forced_q, forced_qb) <= 0.05


def test_smooth_inverters_scale_with_supply():
    sweep = np.linspace(0, SUPPLY, 2001)
    curve = SUPPLY / 2 * (1 - np.tanh(8 * (sweep - SUPPLY / 2)))
    margin = snm.read_snm((sweep, curve), (curve, sweep))
    doubled = snm.read_snm((2 * sweep, 2 * curve), (2 * curve, 2 * sweep))
    assert 0.2 < margin < 0.5
    assert doubled == pytest.approx(2 * margin, rel=0.01)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    forced_q, forced_qb = step_curves(0.5, 0.5, points=501)
    for name, (q, qb) in [("butterfly_q.txt", forced_q), ("butterfly_qb.txt", forced_qb)]:
        rows = "\n".join(f"{s:.6e} {a:.6e} {b:.6e}" for s, a, b in zip(np.linspace(0, 1, len(q)), q, qb))
        (tmp_path / name).write_text("v-sweep v(xcell.q) v(xcell.qb)\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main() == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(500, abs=4)


def test_missing_curve_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main() == 1


def test_garbled_curve_fails(tmp_path, monkeypatch):
    for name in ["butterfly_q.txt", "butterfly_qb.txt"]:
        (tmp_path / name).write_text("v-sweep v(xcell.q) v(xcell.qb)\n0 1 nan?\n1 0 1\n2 0 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main() == 1
    with pytest.raises(WaveError):
        snm.load_curve(tmp_path / "butterfly_q.txt")
