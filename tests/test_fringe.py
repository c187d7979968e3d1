"""The fringe estimate lands on nets that the generated cells really have."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INSTANCES = {"xnet": "sum_net", "xlad2": "trim_ladder_a2", "xlad3": "trim_ladder_a3"}


def nets(cell):
    found = set()
    for line in (ROOT / "ip" / f"{cell}.spice").read_text().splitlines():
        if line.startswith("x"):
            found.update(line.split("$")[0].split()[1:-1])
    return found


def test_every_inner_net_exists():
    known = {instance: nets(cell) for instance, cell in INSTANCES.items()}
    checked = 0
    for line in (ROOT / "ip" / "fringe.spice").read_text().splitlines():
        if not line.startswith("c"):
            continue
        node = line.split()[1]
        if "." in node:
            instance, net = node.split(".", 1)
            assert net in known[instance], line
            checked += 1
    assert checked > 300


def test_every_unit_has_its_fringe():
    text = (ROOT / "ip" / "fringe.spice").read_text()
    for instance, cell in INSTANCES.items():
        for line in (ROOT / "ip" / f"{cell}.spice").read_text().splitlines():
            if "res_high_po" in line:
                name = line.split()[0][1:]
                assert re.search(rf"^c{instance}_{name}[ab] ", text, re.M), line


def test_no_capacitor_inside_a_generated_cell():
    for cell in INSTANCES.values():
        for line in (ROOT / "ip" / f"{cell}.spice").read_text().splitlines():
            assert not line.lower().startswith("c"), line
