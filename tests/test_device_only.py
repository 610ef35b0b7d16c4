import importlib.util
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
GENERATOR = CELLS / "make_device_only.py"
LEAVES = ("kp_tia", "kp_postamp", "kp_current_array", "kp_feedback_bank")

Subcircuit = namedtuple("Subcircuit", "ports defaults elements")
Element = namedtuple("Element", "name nodes model parameters")


def load_generator():
    spec = importlib.util.spec_from_file_location("make_device_only", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def split_words(words):
    positional = []
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            assert not parameters, f"positional word {word!r} after a parameter"
            positional.append(word)
    return positional, parameters


def parse(text):
    # cards, continuations joined
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line)

    subcircuits = {}
    name = None
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert name is None, f"{words[1]} opens inside {name}"
            name = words[1].lower()
            ports, defaults = split_words(words[2:])
            subcircuits[name] = Subcircuit(ports, defaults, [])
        elif keyword == ".ends":
            assert name is not None and [word.lower() for word in words[1:]] in ([], [name]), card
            name = None
        else:
            assert name is not None, f"{card!r} is outside a subcircuit"
            positional, parameters = split_words(words[1:])
            subcircuits[name].elements.append(Element(words[0], positional[:-1], positional[-1], parameters))
    assert name is None, f"{name} has no .ends"
    return subcircuits


def is_wire_estimate(element):
    return element.name.upper().startswith("CW_")


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    path = tmp_path_factory.mktemp("device_only") / "kp_gain_core_leaves.spice"
    subprocess.run([sys.executable, str(GENERATOR), str(path)], check=True)
    return path.read_text()


def test_committed_copies_are_current(generated):
    assert (CELLS / "kp_gain_core_leaves.spice").read_text() == generated


def test_copies_are_exactly_the_leaves(generated):
    assert sorted(parse(generated)) == sorted(f"{leaf}_dev" for leaf in LEAVES)


@pytest.mark.parametrize("leaf", LEAVES)
def test_copy_differs_only_by_wire_estimates(generated, leaf):
    source = (CELLS / f"{leaf}.spice").read_text()
    shared = parse(source)[leaf]
    copy = parse(generated)[f"{leaf}_dev"]

    assert copy.ports == shared.ports
    assert copy.defaults == shared.defaults
    assert copy.elements == [element for element in shared.elements if not is_wire_estimate(element)]

    # each Cw_ card must be an ideal capacitor, two nodes and a value
    wires = [element for element in shared.elements if is_wire_estimate(element)]
    assert all(len(wire.nodes) == 2 and re.fullmatch(r"[\d.]+[fp]?", wire.model) and not wire.parameters
               for wire in wires)
    if re.search(r"(?im)^Cw_", source):
        assert len(copy.elements) < len(shared.elements)


# garbled leaves
PROBE = """* kp_probe: test leaf
.subckt kp_probe a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1
* wire estimate
Cw_a a vss 1f
.ends kp_probe
"""


def test_probe_leaf_is_converted():
    text = load_generator().device_only("kp_probe", PROBE)
    assert parse(text) == {"kp_probe_dev": Subcircuit(["a", "b", "vss"], {}, parse(PROBE)["kp_probe"].elements[:1])}


@pytest.mark.parametrize("text", [
    PROBE.replace("Cw_a a vss 1f\n", "Cw_a a vss 1f\nCload b vss 5f\n"),
    PROBE.replace("Cw_a a vss 1f\n", ""),
    PROBE.replace(".ends kp_probe\n", ""),
], ids=["stray_capacitor", "bare_comment", "no_ends"])
def test_garbled_leaf_raises(text):
    with pytest.raises(ValueError):
        load_generator().device_only("kp_probe", text)
