"""The thd bench's headroom replicas must have their master devices' model and size."""
import os

ROOT = os.path.join(os.path.dirname(__file__), "..")


def devices(path):
    found = {}
    for line in open(os.path.join(ROOT, path)):
        fields = line.split("$")[0].split()
        if len(fields) > 5 and fields[5].startswith("sg13_"):
            found[fields[0].upper()] = [f for f in fields[5:] if "=" in f] + [fields[5]]
    return found


def test_each_replica_matches_its_master_device():
    master = devices("cells/master.spice")
    replicas = {name: size for name, size in devices("bench/headroom.inc").items() if name.startswith("XH")}
    assert set(replicas) == {"XHPO", "XHPOC", "XHNOC", "XHNO", "XHPLX", "XHPLY", "XHPK"}
    for name, size in replicas.items():
        assert master["X" + name[2:]] == size, name
