"""Tests of the datasheet plot script's readers (scripts/datasheet_plots.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots as dp  # noqa: E402


def test_crossing_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert dp.crossing(t, v, 1.5, rising=True) == pytest.approx(1.5)
    assert dp.crossing(t, v, 1.5, rising=False) == pytest.approx(2.5)
    assert dp.crossing(t, v, 0.5, rising=True, after=0.2) == pytest.approx(0.5)
    with pytest.raises(dp.PlotError):
        dp.crossing(t, v, 3.0)


def write_values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in rows))
    return str(path)


def test_values_by_corner_and_samples(tmp_path):
    rows = [f"trip_falling,{c} temp={t},{2.9 + k * 0.01 + t * 1e-4},V,schematic"
            for k, c in enumerate(dp.CORNERS) for t in (105, -40, 27)]
    rows += [f"trip_falling_mismatch,tt sample {n},{2.9 + n * 1e-3},V,schematic" for n in range(1, 13)]
    values = dp.read_values(write_values(tmp_path, rows))
    trips = dp.trips_by_corner(values, "trip_falling")
    assert [t for t, _ in trips["ss_cold"]] == [-40.0, 27.0, 105.0]
    assert trips["ff_hot"][0][1] == pytest.approx(2.92 - 0.004)
    assert len(dp.mismatch_samples(values)) == 12


def test_values_failures(tmp_path):
    with pytest.raises(dp.PlotError):
        dp.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(dp.PlotError):
        dp.read_values(write_values(tmp_path, ["trip_falling,tt temp=27,garbage,V,schematic"]))
    values = dp.read_values(write_values(tmp_path, ["trip_falling,tt temp=27,2.95,V,schematic"]))
    with pytest.raises(dp.PlotError):
        dp.trips_by_corner(values, "trip_falling")
    with pytest.raises(dp.PlotError):
        dp.mismatch_samples(values)


def test_wave_missing_column(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a)\n 0 1\n 1 2\n")
    assert list(dp.read_wave(str(path), ["v(a)"])["v(a)"]) == [1.0, 2.0]
    with pytest.raises(dp.PlotError):
        dp.read_wave(str(path), ["v(b)"])
