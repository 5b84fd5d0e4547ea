import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import post  # noqa: E402

DECK = """Stress test deck
.subckt inv in out vdd vss
xmn out in vss vss sg13_hv_nmos w=1u l=0.6u
xmp out in vdd vdd sg13_hv_pmos w=2u l=0.5u   $ comment
.ends
.subckt pair a b vdd
xi1 a mid vdd 0 inv
xi2 mid b vdd 0
+ inv
.ends
xdut in out vdd pair
xsw out gate node 0 sg13_hv_nmos
+ w=1u l=0.6u
rload out 0 1k
.control
xignored a b c d sg13_hv_nmos
.endc
.end
"""


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(table.tobytes())


def test_flattened_devices_and_their_nodes(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    devices = measure.mos_devices(str(tmp_path / "run.sp"))
    assert devices == {
        "xdut.xi1.xmn": ("n", "xdut.mid", "in", "0", "0"),
        "xdut.xi1.xmp": ("p", "xdut.mid", "in", "vdd", "vdd"),
        "xdut.xi2.xmn": ("n", "out", "xdut.mid", "0", "0"),
        "xdut.xi2.xmp": ("p", "out", "xdut.mid", "vdd", "vdd"),
        "xsw": ("n", "out", "gate", "node", "0"),
    }


def test_includes_are_read_from_the_run_folder(tmp_path):
    cells = DECK.split("\n", 1)[1].split("xdut")[0]
    (tmp_path / "cells.spice").write_text("* cells\n" + cells)
    (tmp_path / "run.sp").write_text("Deck\n.lib /nokit/models.lib tt\n.include cells.spice\nxdut in out vdd pair\n")
    assert len(measure.mos_devices(str(tmp_path / "run.sp"))) == 4


@pytest.mark.parametrize("deck", [
    "Deck\n.subckt inv in out\nxmn out in 0 0 sg13_hv_nmos\n",
    "Deck\nxmn out in 0 sg13_hv_nmos w=1u\n",
    "Deck\n.subckt inv in out\nxmn out in 0 0 sg13_hv_nmos\n.ends\nx1 a inv\n",
    "Deck\nrload out 0 1k\n",
    "Deck\n.include absent.spice\n",
])
def test_garbled_netlist_fails(tmp_path, deck):
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(measure.MeasureError):
        measure.mos_devices(str(tmp_path / "run.sp"))


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "a.raw", {"time": [0.0, 1.0, 2.0], "v(XDUT.Mid)": [0.5, -0.5, 0.25]})
    vectors = measure.read_raw(str(tmp_path / "a.raw"))
    assert list(vectors["xdut.mid"]) == [0.5, -0.5, 0.25]
    assert list(vectors["time"]) == [0.0, 1.0, 2.0]


@pytest.mark.parametrize("damage", ["truncate", "count", "text", "nan"])
def test_garbled_raw_fails(tmp_path, damage):
    path = tmp_path / "a.raw"
    write_raw(path, {"time": [0.0, 1.0, 2.0], "out": [0.5, float("nan") if damage == "nan" else 1.0, 0.25]})
    content = path.read_bytes()
    if damage == "truncate":
        content = content[:-4]
    elif damage == "count":
        content = content.replace(b"No. Points: 3", b"No. Points: 4")
    elif damage == "text":
        content = content.replace(b"Binary:", b"Values:")
    path.write_bytes(content)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "absent.raw"))


TIME = np.linspace(0, 10e-6, 101)


def test_stress_of_an_inverter_takes_the_source_by_potential():
    # input rises to 3.6 V at 2 us and overshoots to 3.9 V at 5 us, supply 3.6 V
    vin = 3.6 * (TIME >= 2e-6) + 0.3 * (np.abs(TIME - 5e-6) < 1e-9)
    vout = 3.6 - vin.clip(0, 3.6)
    vectors = {"time": TIME, "in": vin, "out": vout, "vdd": np.full(TIME.size, 3.6)}
    devices = {"mn": ("n", "out", "in", "0", "0"), "mp": ("p", "out", "in", "vdd", "vdd"),
               "mswap": ("n", "0", "in", "out", "0")}
    rows = {row["device"]: row for row in measure.device_stress(devices, vectors, [(9e-6, 10e-6)])}
    assert rows["mn"]["vgs"] == pytest.approx(3.9)
    assert rows["mn"]["vgs_time"] == pytest.approx(5e-6)
    assert rows["mn"]["vgs_steady"] == pytest.approx(3.6)
    assert rows["mswap"]["vgs"] == rows["mn"]["vgs"]
    assert rows["mp"]["vgs"] == pytest.approx(3.6)
    assert rows["mp"]["vgs_steady"] == pytest.approx(0.0, abs=1e-9)
    assert rows["mn"]["vds"] == pytest.approx(3.6)
    assert rows["mn"]["vds_time"] == pytest.approx(0.0)


def test_stress_of_a_missing_node_or_window_fails():
    vectors = {"time": TIME, "in": np.zeros(TIME.size)}
    with pytest.raises(measure.MeasureError):
        measure.device_stress({"mn": ("n", "out", "in", "0", "0")}, vectors)
    with pytest.raises(measure.MeasureError):
        measure.device_stress({"mn": ("n", "in", "in", "0", "0")}, vectors, [(9e-6, 11e-6)])


def stress_run(folder, first, second, dip=1.0, supply=True):
    deck = ("Deck\n.subckt pair a b avdd\nxa da a 0 0 sg13_hv_nmos\nxb db b avdd avdd sg13_hv_pmos\n.ends\n"
            "xdut ga gb avdd pair\nvsrc src 0 5\n")
    (folder / "run.sp").write_text(deck)
    time = np.linspace(0, 90e-6, 901)
    # xa: gate at first, drain at 1 V, or at dip at 50 us; xb: gate at avdd - second,
    # drain at 0; src is the bench's own and stands 1.4 V above AVDD
    vectors = {
        "time": time, "ga": np.full(time.size, first), "xdut.da": np.where(time == 50e-6, dip, 1.0),
        "gb": np.full(time.size, 3.6 - second), "xdut.db": np.zeros(time.size), "avdd": np.full(time.size, 3.6),
        "src": np.full(time.size, 5.0), "i(vsrc)": np.full(time.size, 9.0)}
    if not supply:
        vectors.pop("avdd")
    write_raw(folder / "stress.raw", vectors)


def device_rows(folder):
    table = (folder / "stress.txt").read_text().splitlines()
    header = next(k for k, line in enumerate(table) if line.startswith("device"))
    return table, table[header + 1:]


@pytest.mark.parametrize("first, second", [(3.4, 2.0), (2.0, 3.4)])
def test_post_stress_picks_the_worst_device_in_either_order(tmp_path, first, second):
    stress_run(tmp_path, first, second)
    figures = post.stress(str(tmp_path))
    assert figures["vgs_max_v"] == pytest.approx(3.4)
    assert figures["vds_max_v"] == pytest.approx(3.6)
    assert figures["vgs_over_steady"] == 1
    table, rows = device_rows(tmp_path)
    assert rows[0].split()[0] == ("xdut.xa" if first > second else "xdut.xb")
    assert len(rows) == 2
    assert table[0].startswith("Stress bench at")


def test_post_stress_reads_the_driver_nodes_beyond_a_rail(tmp_path):
    # the bench's source src and its current are left out
    stress_run(tmp_path, 1.0, 1.0, dip=-0.04)
    figures = post.stress(str(tmp_path))
    assert figures["rail_excursion_mv"] == pytest.approx(40.0)
    table, _ = device_rows(tmp_path)
    assert "40.0 mV on xdut.da at 50.00 us" in table[1]


def test_post_stress_fails_without_its_raw_file(tmp_path):
    stress_run(tmp_path, 1.0, 1.0)
    os.remove(tmp_path / "stress.raw")
    assert post.main(["post.py", "stress", str(tmp_path)]) == 1


def test_post_stress_fails_without_the_supply(tmp_path):
    stress_run(tmp_path, 1.0, 1.0, supply=False)
    assert post.main(["post.py", "stress", str(tmp_path)]) == 1


# excursion beyond the rails

def rails(**nodes):
    time = np.linspace(0, 10e-6, 101)
    vectors = {"time": time, "avdd": np.full(time.size, 3.6)}
    for name, (value, at) in nodes.items():
        vectors[name] = np.where(np.isclose(time, at), value, 1.8)
    return vectors


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
@pytest.mark.parametrize("above, below", [(0.03, 0.07), (0.07, 0.03)])
def test_excursion_takes_the_worst_of_either_sign_in_either_order(order, above, below):
    nodes = {"up": (3.6 + above, 2e-6), "down": (-below, 7e-6)}
    vectors = rails(**{name: nodes[name] for name in order})
    excursion, node, at = measure.rail_excursion(vectors, list(order))
    assert excursion == pytest.approx(max(above, below))
    assert node == ("up" if above > below else "down")
    assert at == pytest.approx(2e-6 if above > below else 7e-6)


def test_excursion_inside_the_rails_is_negative():
    vectors = rails(a=(1.0, 1e-6))
    assert measure.rail_excursion(vectors, ["a"])[0] == pytest.approx(-1.0)


def test_excursion_follows_a_ramping_supply():
    time = np.linspace(0, 2e-6, 201)
    ramp = 3.6 * time / 2e-6
    vectors = {"time": time, "avdd": ramp, "follower": ramp + 0.02, "early": np.full(time.size, 1.0)}
    assert measure.rail_excursion(vectors, ["follower"])[0] == pytest.approx(0.02)
    assert measure.rail_excursion(vectors, ["early"]) == (pytest.approx(1.0), "early", 0.0)


def test_excursion_without_the_supply_or_a_node_fails():
    vectors = rails(a=(1.0, 1e-6))
    with pytest.raises(measure.MeasureError):
        measure.rail_excursion(vectors, ["a"], supply="vdd")
    with pytest.raises(measure.MeasureError):
        measure.rail_excursion(vectors, ["a", "absent"])
    with pytest.raises(measure.MeasureError):
        measure.rail_excursion(vectors, ["avdd"])


def test_node_voltages_leave_out_time_and_currents():
    vectors = {"time": 0, "a": 0, "xdut.b": 0, "i(vsrc)": 0, "xdut.m1#branch": 0}
    assert measure.node_voltages(vectors) == ["a", "xdut.b"]


def test_instance_nodes_are_the_ports_of_the_instance(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert measure.instance_nodes(str(tmp_path / "run.sp"), "XDUT") == ["in", "out", "vdd"]
    with pytest.raises(measure.MeasureError):
        measure.instance_nodes(str(tmp_path / "run.sp"), "xabsent")
