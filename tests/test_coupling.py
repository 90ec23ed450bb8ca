"""Tests of scripts/coupling.py, the switching nets' coupling onto N1 and D1."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import coupling  # noqa: E402

CASE = os.path.join(HERE, "cases", "coupling_cmp.spice")


def rows_of(lines):
    rows, total = coupling.coupling(coupling.capacitors(lines, "navdet_cmp"))
    return {row[0]: row for row in rows}, total


def test_known_case():
    with open(CASE) as fh:
        rows, total = rows_of(fh.readlines())
    # OKR moves up: 0.4 fF onto N1 helps, 0.1 fF onto D1 opposes
    assert rows["OKR"][2:] == pytest.approx((0.4, 0.1, 0.3))
    # Q4 moves down: two capacitors onto N1 add, and charge onto N1 opposes
    assert rows["Q4"][2:] == pytest.approx((0.3, 0.0, -0.3))
    # OKB moves down: onto D1 helps (its name in lower case, as signoff writes inner nets)
    assert rows["OKB"][4] == pytest.approx(0.25)
    # BVB is outside the loop and counts nothing; the other subcircuit is not read
    assert rows["BVB"][3:] == pytest.approx((0.7, 0.0))
    assert total == pytest.approx(0.3 - 0.3 + 0.25)


def test_sign_follows_the_polarity_and_the_victim():
    base = [".subckt navdet_cmp N1 D1", "C9 D N5 1f", "C8 OKB BVB 1f", "C7 P4 Q4 1f", "C6 OKR VSS 1f",
            "C5 N1 VSS 1f", "C4 D1 VSS 1f"]
    _, none = rows_of(base + [".ends"])
    _, onto_n1 = rows_of(base + ["C1 N5 N1 1f", ".ends"])
    _, onto_d1 = rows_of(base + ["C1 N5 D1 1f", ".ends"])
    assert none == 0 and onto_n1 == pytest.approx(-1.0) and onto_d1 == pytest.approx(1.0)


def test_values_with_units():
    assert coupling.value("2.5f") == pytest.approx(2.5e-15)
    assert coupling.value("1e-16") == pytest.approx(1e-16)
    assert coupling.value("0.3fF") == pytest.approx(0.3e-15)
    with pytest.raises(coupling.CouplingError):
        coupling.value("lots")


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(coupling.CouplingError):
        rows_of([".subckt navdet_cmp N1 D1", "C1 N1", ".ends"])
    with pytest.raises(coupling.CouplingError):
        rows_of([".subckt other N1 D1", "C1 N1 OKR 1f", ".ends"])
    with pytest.raises(coupling.CouplingError):       # no OKB, N5 ... in the netlist
        rows_of([".subckt navdet_cmp N1 D1", "C1 N1 OKR 1f", ".ends"])
    script = os.path.join(HERE, "..", "scripts", "coupling.py")
    for path in (str(tmp_path / "absent.spice"), os.path.join(HERE, "cases", "garbled.dat")):
        run = subprocess.run([sys.executable, script, path], capture_output=True, text=True)
        assert run.returncode != 0 and "coupling.py:" in run.stderr
    run = subprocess.run([sys.executable, script, CASE], capture_output=True, text=True)
    assert run.returncode == 0 and "| sum | | | | +0.250 |" in run.stdout
