"""Check `charge`: just past 2 % both ways, a garbled and a missing vector (all fail), and a written library."""
from pathlib import Path

import numpy as np
import pytest

from overtime.checks import charge

C = 10e-15
VDD = 1.8


def tri(q: float, n: int = 30):
    """A triangle current pulse with charge q (trapezoid-exact on its own points)."""
    t = np.linspace(0, 100e-12, n)
    shape = np.interp(t, [0, 30e-12, 100e-12], [0, 1, 0])
    return t, shape * q / np.trapezoid(shape, t)


@pytest.mark.parametrize("factor,ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_just_inside_and_past_the_bound(factor, ok):
    t, i = tri(C * VDD * factor)
    err = charge.vector_error(t, i, C, VDD, rising=True)
    assert abs(err) <= charge.BOUND if ok else abs(err) > charge.BOUND


def test_fall_sign_and_swapped_edge():
    t, i = tri(-C * VDD)
    assert charge.vector_error(t, i, C, VDD, rising=False) == pytest.approx(0, abs=1e-12)
    # a fall vector written as positive is 200 % off
    assert charge.vector_error(t, -i, C, VDD, rising=False) == pytest.approx(2.0)


def test_hand_value():
    # 10 fF x 1.8 V = 18 fC; a rectangle of 0.18 mA over 100 ps holds 18 fC
    t = np.array([0.0, 1e-13, 100e-12, 100.1e-12])
    i = np.array([0.0, 0.18e-3, 0.18e-3, 0.0])
    assert charge.vector_error(t, i, C, VDD, True) == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("t,i", [([0, 1e-12], [1e-3]), ([0, 2e-12, 1e-12], [0, 1, 0]),
                                 ([0, 1e-12, 2e-12], [0, np.nan, 0]), ([0], [0])])
def test_garbled_vectors_raise(t, i):
    with pytest.raises(ValueError):
        charge.vector_error(np.array(t, float), np.array(i, float), C, VDD, True)


LIB = """library ("t") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.8);
  cell ("c") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
%s
      }
    }
  }
}
"""
VEC = """        output_current_%s () {
          vector ("ccs_template") {
            reference_time : 0.01;
            index_1 ("0.01");
            index_2 ("0.01");
            index_3 ("0, 0.0001, 0.1, 0.1001");
            values ("0, %s, %s, 0");
          }
        }"""


def write(tmp_path: Path, rise_ma: str, fall_ma: str, drop_fall: bool = False) -> Path:
    body = VEC % ("rise", rise_ma, rise_ma) + ("" if drop_fall else "\n" + VEC % ("fall", fall_ma, fall_ma))
    p = tmp_path / "t.lib"
    p.write_text(LIB % body)
    return p


def test_library_passes_and_fails(tmp_path):
    # 10 fF x 1.8 V over 0.1 ns = 0.18 mA
    rep = charge.check_files([write(tmp_path, "0.18", "-0.18")])
    assert rep.ok and len(rep.items) == 2, rep.text()
    rep = charge.check_files([write(tmp_path, "0.18", "-0.2")])
    assert not rep.ok


def test_missing_vector_group_fails(tmp_path):
    rep = charge.check_files([write(tmp_path, "0.18", "-0.18", drop_fall=True)])
    assert not rep.ok and rep.errors


def test_garbled_library_fails(tmp_path):
    p = write(tmp_path, "0.18", "-0.18")
    p.write_text(p.read_text()[:-40])
    rep = charge.check_files([p])
    assert not rep.ok and rep.errors


def test_garbled_number_fails(tmp_path):
    rep = charge.check_files([write(tmp_path, "0.18", "-0.1x8")])
    assert not rep.ok and rep.errors


def test_missing_file_and_no_files_fail(tmp_path):
    assert not charge.check_files([tmp_path / "absent.lib"]).ok
    assert not charge.check_files([]).ok


def test_wrong_file_count_fails(tmp_path):
    rep = charge.check_files([write(tmp_path, "0.18", "-0.18")], expected_cells=2)
    assert not rep.ok


def test_note_names_least_and_greatest_in_both_orders(tmp_path):
    for rise, fall in (("0.1818", "-0.1773"), ("0.1773", "-0.1818")):
        rep = charge.check_files([write(tmp_path, rise, fall)])
        errs = sorted(round(charge.vector_error(np.array([0, 1e-13, 1e-10, 1.001e-10]),
                                                np.array([0, float(x) * 1e-3, float(x) * 1e-3, 0]) * s, C, VDD,
                                                s > 0), 4) for x, s in ((rise, 1), (fall.lstrip("-"), -1)))
        assert rep.ok and len(rep.notes) == 1
        note = rep.notes[0]
        assert f"{errs[0]:+.3%}" in note and f"{errs[1]:+.3%}" in note
        assert note.index(f"{errs[0]:+.3%}") < note.index(f"{errs[1]:+.3%}")
