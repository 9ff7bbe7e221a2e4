import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("plots", Path(__file__).parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

TEMPERATURES = np.arange(-20.0, 106.0, 5.0)


def write_run(runs, bench, corner, scale, columns):
    """One wrdata file where it lands in a signoff run folder, scale repeated before each vector."""
    path = plots.data_path(runs, bench, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(f"{x:.10e} " + " ".join(f"{v:.10e}" for v in column[k]) for column in columns)
            for k, x in enumerate(scale)]
    path.write_text("\n".join(rows) + "\n")
    return path


def write_tc(runs, corner, vref):
    flat = np.full_like(TEMPERATURES, 0.5)
    columns = [vref[:, None], vref[:, None], flat[:, None], flat[:, None]]
    return write_run(runs, "tc", corner, TEMPERATURES, columns)


def vref_of(corner):
    offset = {"typical": 0.0, "slow": 1e-3, "fast": -1e-3}[corner]
    return 0.7 + offset + 5e-6 * (TEMPERATURES - 27)


# load_curves

def test_tc_curves_of_every_corner(tmp_path):
    for corner in plots.CORNERS:
        write_tc(tmp_path, corner, vref_of(corner))
    curves = plots.load_curves(tmp_path, "tc")
    assert list(curves) == list(plots.CORNERS)
    for corner, (temperature, vref) in curves.items():
        assert np.array_equal(temperature, TEMPERATURES)
        assert vref == pytest.approx(vref_of(corner), abs=1e-12)


def test_psrr_curves_are_complex(tmp_path):
    frequency = np.logspace(-6, 7, 14)
    vref = np.full(frequency.size, 1e-3) * np.exp(1j * np.linspace(0, 1, frequency.size))
    for corner in plots.CORNERS:
        write_run(tmp_path, "psrr", corner, frequency, [np.stack([vref.real, vref.imag], axis=1)])
    curves = plots.load_curves(tmp_path, "psrr")
    for scale, values in curves.values():
        # wrdata's 11 digits: NumPy's logspace need not give exact powers of ten
        assert scale == pytest.approx(frequency, rel=1e-10)
        assert plots.psrr_db(values) == pytest.approx(np.full(frequency.size, 60.0))


def test_missing_corner_fails(tmp_path):
    for corner in ("typical", "fast"):
        write_tc(tmp_path, corner, vref_of(corner))
    with pytest.raises(plots.DataError, match="slow"):
        plots.load_curves(tmp_path, "tc")


def test_garbled_file_fails(tmp_path):
    for corner in plots.CORNERS:
        path = write_tc(tmp_path, corner, vref_of(corner))
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(plots.DataError, match="non-numeric"):
        plots.load_curves(tmp_path, "tc")


def test_nan_fails(tmp_path):
    for corner in plots.CORNERS:
        vref = vref_of(corner)
        if corner == "slow":
            vref[3] = np.nan
        write_tc(tmp_path, corner, vref)
    with pytest.raises(plots.DataError, match="non-finite"):
        plots.load_curves(tmp_path, "tc")


def test_empty_file_fails(tmp_path):
    for corner in plots.CORNERS:
        write_tc(tmp_path, corner, vref_of(corner))
    plots.data_path(tmp_path, "tc", "fast").write_text("\n")
    with pytest.raises(plots.DataError, match="no data rows"):
        plots.load_curves(tmp_path, "tc")


def test_short_temperature_sweep_fails(tmp_path):
    for corner in plots.CORNERS:
        write_tc(tmp_path, corner, vref_of(corner))
    path = plots.data_path(tmp_path, "tc", "typical")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-2]))
    with pytest.raises(plots.DataError, match="covers"):
        plots.load_curves(tmp_path, "tc")


def test_zero_supply_ripple_fails():
    with pytest.raises(plots.DataError, match="PSRR"):
        plots.psrr_db(np.array([1e-3 + 0j, 0j]))


# main stops before it draws anything

def test_main_without_runs_exits_nonzero(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "doc")]) == 1
    assert "missing tc.dat" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
