import subprocess
import sys
from pathlib import Path

import pytest

from layout import merge_fingers

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in words[5]:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_merge_into_one_device_each():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    assert sorted(merged) == ["X0", "X4"]
    terminals, cascode = merged["X0"]
    assert terminals == ["D", "VCAS", "mid", "VSS"]
    # one finger of the array repeated, so each finger keeps its own body resistors
    assert float(cascode["w"]) == pytest.approx(7.5)
    assert int(cascode["m"]) == 4 and int(cascode["mult"]) == 4
    assert "nf" not in cascode
    # areas follow the net, whichever side of each finger it was on, shared out per finger
    assert float(cascode["ad"]) == pytest.approx((1.0875 + 2.175 + 1.0875 + 0.5) / 4)
    assert float(cascode["as"]) == pytest.approx((1.0875 + 1.0875 + 1.0875 + 2.175) / 4)
    assert float(cascode["pd"]) == pytest.approx((7.79 + 15.58 + 7.79 + 7.79) / 4)
    assert float(cascode["ps"]) == pytest.approx((7.79 + 7.79 + 7.79 + 15.58) / 4)


def test_source_and_drain_swap_with_the_first_finger():
    terminals, thin = devices(merge_fingers.merge(CASE.read_text()))["X4"]
    assert terminals == ["mid", "G", "VSS", "VSS"]
    assert float(thin["ad"]) == pytest.approx((0.6 + 0.6) / 2)
    assert float(thin["as"]) == pytest.approx((1.2 + 0.3) / 2)
    assert float(thin["w"]) == pytest.approx(3.75)
    assert int(thin["m"]) == 2


def test_other_lines_are_kept():
    text = merge_fingers.merge(CASE.read_text())
    assert "X6 D VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text
    assert "Cw0 D mid 5.79e-14" in text
    assert text.count(".ends pair") == 1


def test_fingers_of_other_lengths_stay_apart():
    text = CASE.read_text().replace("w=7.5 l=0.5\nX3", "w=7.5 l=0.6\nX3")
    assert len(devices(merge_fingers.merge(text))) == 3


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace("ad=0.6 pd=4.0", "ad=0.6 pd"))
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace("w=3.75 l=0.15 nf", "l=0.15 nf").replace("+ w=3.75 l=0.15", "+ l=0.15"))


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, "layout/merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_scale_suffixes_are_read():
    assert merge_fingers.number("1.74298k") == pytest.approx(1742.98)
    assert merge_fingers.number("2.5u") == pytest.approx(2.5e-6)
    assert merge_fingers.number("3meg") == pytest.approx(3e6)
    assert merge_fingers.number("-4e-2") == pytest.approx(-0.04)
    text = CASE.read_text().replace("ps=15.58", "ps=0.01558k")
    _, cascode = devices(merge_fingers.merge(text))["X0"]
    assert float(cascode["ps"]) == pytest.approx((7.79 + 7.79 + 7.79 + 15.58) / 4)


def test_garbled_number_fails():
    for text in ("1.2x", "k", "1..2", ""):
        with pytest.raises(ValueError):
            merge_fingers.number(text)
