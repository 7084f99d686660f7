import subprocess
import sys
import tomllib

import pytest

from netlist import CELLS, LEAVES, PARENTS, ROOT, cell, read

sys.path.insert(0, str(ROOT / "sizing"))
import fet  # noqa: E402

RESISTOR_CELLS = {"lpf", "bias", "vco_bias", "cp"}
SUPPLIES = {"vdd", "vss", "0"}


def sized(block):
    """The sizing script's fins for each device, as it prints them."""
    done = subprocess.run([sys.executable, str(ROOT / "sizing" / f"size_{block}.py")], capture_output=True, text=True, check=True)
    found = {}
    for line in done.stdout.splitlines():
        name, device, fins = line.split()
        assert name == block, line
        assert fins.startswith("nfin="), line
        found[device] = int(fins[len("nfin="):])
    return found


def test_leaves_are_the_configured_cells():
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        configured = tomllib.load(handle)["library"]["cells"]
    assert sorted(configured) == sorted(LEAVES)


SIZED = [leaf for leaf in LEAVES if leaf != "lpf"] + ["vco"]


@pytest.mark.parametrize("block", SIZED)
def test_sizes_equal_the_sizing_script(block):
    netlist = {device: int(parameters["nfin"]) for device, (_, _, parameters, _) in cell(block).fets().items()}
    assert netlist, f"{block} has no FinFET"
    assert netlist == sized(block)


@pytest.mark.parametrize("block", LEAVES + PARENTS)
def test_devices_carry_junctions_and_reasons(block):
    for device, (nodes, model, parameters, comment) in cell(block).fets().items():
        assert parameters.get("l") == "20n", device
        expected = dict(word.split("=") for word in fet.junction_text(int(parameters["nfin"])).split())
        assert {key: parameters.get(key) for key in expected} == expected, device
        assert comment, f"{block}.{device} has no sizing reason"
        bulk = "vss" if model.startswith("nmos") else "vdd"
        assert nodes[3] == bulk, device


@pytest.mark.parametrize("block", LEAVES + PARENTS)
def test_local_nets_carry_wire_load(block):
    subcircuit = cell(block)
    loaded = {words[1] for words, _ in subcircuit.elements
              if words[0][0].upper() == "C" and words[2] == "vss" and words[3] == "{cwire}"}
    local = subcircuit.nets() - set(subcircuit.ports) - SUPPLIES
    assert sorted(local - loaded) == []


@pytest.mark.parametrize("block", LEAVES + PARENTS)
def test_no_ideal_elements_or_multipliers(block):
    subcircuits = read(CELLS / f"{block}.sp")
    assert list(subcircuits) == [block], "one subcircuit a file"
    for words, _ in subcircuits[block].elements:
        kind = words[0][0].upper()
        assert kind in "NXRC", f"{block}: {words[0]} is not a transistor, resistor, capacitor or instance"
        assert kind != "R" or block in RESISTOR_CELLS, f"{block}: {words[0]}"
        assert not any(word.lower().startswith("m=") for word in words), f"{block}: {words[0]} has m="


def test_reader_catches_a_missing_wire_load(tmp_path):
    path = tmp_path / "demo.sp"
    path.write_text(".subckt demo vdd vss a y\nN1 y a mid vss nmos_rvt l=20n nfin=1 $ demo\n"
                    "N2 mid a vss vss nmos_rvt l=20n nfin=1 $ demo\n.ends\n")
    demo = read(path)["demo"]
    assert demo.nets() - set(demo.ports) - SUPPLIES == {"mid"}
