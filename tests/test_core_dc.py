import numpy as np
import pytest

from benches import core_dc_post as post
from ringadc import converter
from ringadc.counting import MeasureError

VDD = 1.8
STEP = 50e-12


def tuning(level):
    return 64e6 + 180e6 * (level - 0.8), 64e6 - 190e6 * (level - 0.8)


def taps(time, frequency):
    return [VDD / 2 * (1 + np.clip(4 * np.sin(2 * np.pi * (frequency * time - 0.6 * index)), -1, 1)) for index in range(converter.TAPS)]


def write_records(folder, stops=post.STOPS, swap=False):
    for level, stop in stops.items():
        time = np.arange(0, stop + STEP / 2, STEP)
        f_a, f_b = tuning(float(level))
        if swap:
            f_a, f_b = f_b, f_a
        columns = {"time": time}
        for ring, frequency in (("a", f_a), ("b", f_b)):
            for index, wave in enumerate(taps(time, frequency)):
                columns[post.TAP.format(ring=ring, tap=index)] = wave
        names = list(columns)
        np.savetxt(folder / f"core_dc_{level}", np.column_stack([columns[name] for name in names]),
                   fmt="%.10e", header=" ".join(names), comments="")


def run_post(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.main()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_tuning(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    printed = run_post(monkeypatch, capsys, tmp_path)
    assert printed["kv_a_mhz_per_v"] == pytest.approx(180.0, rel=1e-3)
    assert printed["kv_b_mhz_per_v"] == pytest.approx(190.0, rel=1e-3)
    assert printed["kv_mhz_per_v"] == pytest.approx(180.0, rel=1e-3)
    assert printed["fmax_mhz"] == pytest.approx(102.0, rel=1e-3)
    assert printed["fmin_mhz"] == pytest.approx(26.0, rel=1e-3)


def test_swapped_rings_read_negative(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, swap=True)
    printed = run_post(monkeypatch, capsys, tmp_path)
    assert printed["kv_mhz_per_v"] == pytest.approx(-190.0, rel=1e-3)


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, stops=post.STOPS | {"0.8": 150e-9})
    with pytest.raises(MeasureError, match="core_dc_0.8 ends at 150.0 ns"):
        run_post(monkeypatch, capsys, tmp_path)
