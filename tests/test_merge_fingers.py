import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")


def finger(name, drain, gate, source, bulk, w="10u", ad="2p", as_="1p", pd="20u", ps="10u", l="1u"):
    return f"{name} {drain} {gate} {source} {bulk} sg13_hv_pmos ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l} pre_layout=0"


def devices(lines):
    return [merge_fingers.parse_mos(line) for line in lines if merge_fingers.parse_mos(line)]


def test_two_fingers_become_one_device():
    lines = [".subckt c A B", finger("X0", "d", "g", "s", "b"), finger("X1", "d", "g", "s", "b", w="30u"), ".ends c"]
    merged = devices(merge_fingers.merge(lines))
    assert len(merged) == 1
    params = merged[0]["params"]
    assert merge_fingers.number(params["w"]) == pytest.approx(40e-6)
    assert params["ng"] == "2"
    assert merge_fingers.number(params["ad"]) == pytest.approx(4e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(2e-12)


@pytest.mark.parametrize("first, second", [(("d", "s"), ("s", "d")), (("s", "d"), ("d", "s"))])
def test_reversed_finger_keeps_drain_and_source_areas(first, second):
    lines = [finger("X0", first[0], "g", first[1], "b"), finger("X1", second[0], "g", second[1], "b", ad="5p", as_="3p")]
    merged = devices(merge_fingers.merge(lines))
    assert len(merged) == 1
    params = merged[0]["params"]
    # the second finger is drawn the other way round, so its source area joins the first's drain
    assert merge_fingers.number(params["ad"]) == pytest.approx(2e-12 + 3e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(1e-12 + 5e-12)
    assert merged[0]["nets"][0] == first[0]


def test_shorted_dummy_is_dropped_and_other_lines_kept():
    lines = [finger("X0", "n", "n", "n", "n"), "Cw0 a b 1.5e-15", finger("X1", "d", "g", "s", "b")]
    merged = merge_fingers.merge(lines)
    assert "Cw0 a b 1.5e-15" in merged
    assert [device["name"] for device in devices(merged)] == ["X1"]


def test_fingers_on_other_nets_or_lengths_stay_apart():
    lines = [finger("X0", "d", "g", "s", "b"), finger("X1", "d", "h", "s", "b"), finger("X2", "d", "g", "s", "b", l="2u")]
    assert len(devices(merge_fingers.merge(lines))) == 3


def test_garbled_line_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_hv_pmos w=1u l=1u junk"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_hv_pmos w=1x l=1u"])


def test_missing_or_empty_input_fails(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert missing.returncode == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, SCRIPT, str(empty), str(tmp_path / "out.spice")])
    assert result.returncode == 1
