import numpy as np
import pytest

from krasp import mismatch
from krasp.spice import SimulationError

CELLS = """.subckt inv in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=4
Np out in vdd vdd pmos_rvt l=20n
+ nfin=16
c1 out vss 1f
.ends
.subckt pair a b c vdd vss
x1 a b vdd vss inv
x2 b c vdd vss inv
.ends
"""


def cells(tmp_path, text=CELLS):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return mismatch.read_subckts([path])


def test_every_instance_gets_its_own_draw(tmp_path):
    draw = mismatch.Mismatch(cells(tmp_path), seed=3)
    name = draw.copy("pair", "xdut")
    assert name == "pair__xdut"
    text = draw.text()
    assert ".subckt inv__xdut_x1 in out vdd vss" in text
    assert "x1 a b vdd vss inv__xdut_x1" in text
    assert len(draw.shifts) == 4
    assert text.count("delvtrand=") == 4
    assert "c1 out vss 1f\n" in text


def test_sigma_scales_with_fins_and_seed_repeats(tmp_path):
    subckts = cells(tmp_path)
    first = mismatch.Mismatch(subckts, seed=7)
    first.copy("inv", "x")
    again = mismatch.Mismatch(subckts, seed=7)
    again.copy("inv", "x")
    assert first.shifts == again.shifts
    rng = np.random.default_rng(7)
    expected = rng.standard_normal(2) * 25e-3 / np.sqrt([4, 16])
    assert [first.shifts["x.nn"], first.shifts["x.np"]] == pytest.approx(list(expected))
    other = mismatch.Mismatch(subckts, seed=8)
    other.copy("inv", "x")
    assert other.shifts != first.shifts


def test_bad_fins_fail(tmp_path):
    subckts = cells(tmp_path, ".subckt bad a b\nNn a b 0 0 nmos_rvt nfin={k}\n.ends\n")
    with pytest.raises(SimulationError, match="not a number"):
        mismatch.Mismatch(subckts, 1).copy("bad", "x")
    subckts = cells(tmp_path, ".subckt bad a b\nNn a b 0 0 nmos_rvt l=20n\n.ends\n")
    with pytest.raises(SimulationError, match="nfin"):
        mismatch.Mismatch(subckts, 1).copy("bad", "x")
    with pytest.raises(SimulationError, match="no subcircuit"):
        mismatch.Mismatch(subckts, 1).copy("nothing", "x")
    with pytest.raises(SimulationError, match="no .ends"):
        cells(tmp_path, ".subckt open a\nNn a a 0 0 nmos_rvt nfin=1\n")


def test_draw_lands_before_an_inline_comment(tmp_path):
    text = CELLS.replace("nfin=4", "nfin=4 ; input device")
    draw = mismatch.Mismatch(cells(tmp_path, text), seed=3)
    draw.copy("inv", "xdut")
    line = next(l for l in draw.text().splitlines() if l.startswith("Nn"))
    body = line.split(";")[0]
    assert "delvtrand=" in body
    assert line.endswith("; input device")
