# ----------------------------------------------------------------------
# test_sense.py  Sense margin, offset and wrong-way count on known waves
# ----------------------------------------------------------------------
import numpy as np
import pytest

from towerwordram import sense
from towerwordram.waves import WaveError, Waves

VDD = 1.0
STEP = 5e-12
COLUMNS = ["swl", "sense_enable", "latch_enable", "bl0", "blb0", "sl", "slb", "sa_out", "dl_out", "sa_o2", "sa_o2b"]


def ramp(time, start, low, high, width=20e-12):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def read_waves(bit, split=0.2, latch_start=None, latch_glitch=False):
    """One read: SAE at 1 ns, SWL at 1.3 ns, the split grows linearly from then, LE 1.0 to 3.0 ns."""
    time = np.arange(0, 4e-9 + STEP / 2, STEP)
    swl = ramp(time, 1.29e-9, 0, VDD)
    grow = np.clip((time - 1.3e-9) / 0.4e-9, 0, None) * split
    high, low = np.full_like(time, VDD), VDD - grow
    sl, slb = (high, low) if bit else (low, high)
    start = (1 - bit) if latch_start is None else latch_start
    latch = np.where(time < 2e-9, start * VDD, bit * VDD)
    if latch_glitch:
        latch = np.where((time > 1.5e-9) & (time < 1.7e-9), (1 - bit) * VDD, latch)
    columns = {
        "swl": swl,
        "sense_enable": ramp(time, 0.99e-9, 0, VDD),
        "latch_enable": ramp(time, 0.99e-9, 0, VDD) - ramp(time, 3e-9, 0, VDD),
        "bl0": sl, "blb0": slb, "sl": sl, "slb": slb,
        "sa_out": latch.copy(), "dl_out": latch,
        # the output of the value read falls to 0.3, the other dips to 0.8
        "sa_o2": np.where(time > 1.8e-9, 0.3 if bit else 0.8, VDD),
        "sa_o2b": np.where(time > 1.8e-9, 0.8 if bit else 0.3, VDD),
    }
    return Waves(time, columns)


def write_table(path, scale, columns):
    names = list(columns)
    rows = np.column_stack([scale] + [columns[name] for name in names])
    header = " ".join([scale_name(path)] + [f"v({name})" for name in names])
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


def scale_name(path):
    return "v-sweep" if path.name == sense.OFFSET_FILE else "time"


def write_offset(folder, offset, gain=50.0):
    difference = np.linspace(-0.2, 0.2, 801)
    output = np.clip(0.5 - gain * (difference - offset), 0, 1)
    write_table(folder / sense.OFFSET_FILE, difference, {
        "sl": 1 + difference / 2, "slb": 1 - difference / 2,
        "sa_oa": 0.5 - 4 * difference, "sa_ob": 0.5 + 4 * difference,
        "sa_o2": output, "sa_o2b": 1 - output,
    })


def write_reads(folder, **options):
    for bit, name in sense.READ_FILES.items():
        waves = read_waves(bit, **options)
        write_table(folder / name, waves.time, {column: waves.column(column) for column in COLUMNS})


def test_balance_point_in_both_orders():
    difference = np.linspace(-0.1, 0.1, 201)
    output = 0.5 - 10 * (difference - 0.023)
    assert sense.balance_point(difference, output, 1 - output) == pytest.approx(0.023, abs=1e-4)
    assert sense.balance_point(difference, 1 - output, output) == pytest.approx(0.023, abs=1e-4)


def test_balance_point_missing_or_repeated_fails():
    difference = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(WaveError):
        sense.balance_point(difference, np.ones_like(difference), np.zeros_like(difference))
    with pytest.raises(WaveError):
        sense.balance_point(difference, np.cos(60 * difference), np.zeros_like(difference))


@pytest.mark.parametrize("bit", [1, 0])
def test_split_at_the_sensing_instant(bit):
    (read,) = sense.measure_reads(read_waves(bit, split=0.2), bit, VDD)
    # SWL crosses half the supply at 1.30 ns, so 0.4 ns later the split is exactly 0.2 V
    assert read.split == pytest.approx(0.2, abs=0.005)
    assert not read.wrong_way and not read.error
    assert read.wrong_output_min == pytest.approx(0.8)


def test_split_of_the_wrong_sign_is_negative():
    (read,) = sense.measure_reads(read_waves(1, split=0.2), 0, VDD)
    assert read.split == pytest.approx(-0.2, abs=0.005)
    assert read.error


def test_wrong_way_pulse_is_counted():
    (read,) = sense.measure_reads(read_waves(1, latch_start=1, latch_glitch=True), 1, VDD)
    assert read.wrong_way and read.amplifier_wrong_way
    assert read.latch_dip == pytest.approx(VDD)
    assert read.late_by == pytest.approx(0.7e-9, abs=0.02e-9)
    assert not read.error


def test_margin_takes_the_offset_magnitude():
    reads = [sense.Read(1, 0.25, 0.4, False, False, False, 0.0, 0.0, 0.9), sense.Read(0, 0.15, 0.3, False, False, False, 0.0, 0.0, 0.7)]
    for offset in (0.03, -0.03):
        values = sense.figures(reads, offset, 5.0)
        assert values["margin_mv"] == pytest.approx(120)
        assert values["split_mv"] == pytest.approx(150)
        assert values["wrong_output_min_mv"] == pytest.approx(700)
    reads.reverse()
    assert sense.figures(reads, 0.03, 5.0)["margin_mv"] == pytest.approx(120)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_offset(tmp_path, offset=-0.03)
    write_reads(tmp_path, split=0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sense.main() == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["offset_mv"]) == pytest.approx(-30, abs=0.5)
    assert float(values["margin_mv"]) == pytest.approx(170, abs=5)
    assert float(values["stage1_gain"]) == pytest.approx(8, rel=0.01)
    assert values["wrong_way"] == "0" and values["read_errors"] == "0"


def test_missing_read_fails(tmp_path, monkeypatch):
    write_offset(tmp_path, offset=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sense.main() == 1


def test_garbled_sweep_fails(tmp_path, monkeypatch):
    write_reads(tmp_path)
    (tmp_path / sense.OFFSET_FILE).write_text("v-sweep v(sl) v(slb) sa_o2\n0 1 nan? 1\n1 1 1 1\n2 1 1 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sense.main() == 1


def test_sweep_without_balance_leaves_the_margin_out(tmp_path, monkeypatch, capsys):
    # the outputs never cross, as when one sense line does not follow its bit line
    difference = np.linspace(-0.2, 0.2, 801)
    write_table(tmp_path / sense.OFFSET_FILE, difference, {
        "sl": 1 + difference / 2, "slb": np.full_like(difference, 0.05),
        "sa_oa": np.zeros_like(difference), "sa_ob": np.ones_like(difference),
        "sa_o2": np.zeros_like(difference), "sa_o2b": np.ones_like(difference),
    })
    write_reads(tmp_path, split=0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sense.main() == 0
    captured = capsys.readouterr()
    values = dict(line.split(" = ") for line in captured.out.strip().splitlines())
    assert "margin_mv" not in values and "offset_mv" not in values and "stage1_gain" not in values
    assert float(values["split_mv"]) == pytest.approx(50, abs=3)
    assert "not measured" in captured.err
