# =============================================================================
# test_ref_gate.py     the PFD's two inputs see the same cell, load and wire
# =============================================================================
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop as model  # noqa: E402
from pll import fit  # noqa: E402

GATE = ROOT / "spice" / "ref_gate.spice"
TOP = ROOT / "spice" / "pll_top.spice"
BENCH = ROOT / "benches" / "detector.sp"


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def cards(text, subckt=None):
    """Element lines, continuation lines joined, of the whole text or of one subcircuit."""
    lines, inside = [], subckt is None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if subckt and words[:2] == [".subckt", subckt]:
            inside = True
        elif subckt and words[:1] == [".ends"]:
            inside = False
        elif inside and not words[0].startswith("."):
            lines.append(line)
    return [line.split() for line in lines]


def ports(text, name):
    for raw in text.splitlines():
        words = raw.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise ValueError(f"no .subckt {name}")


def instances(words_list):
    """(name, nets, cell) of every x card, parameters dropped."""
    rows = []
    for words in words_list:
        if words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            rows.append((words[0], plain[:-1], plain[-1]))
    return rows


def loads(words_list, net):
    """Pins (cell, position) and summed wire capacitance on one net."""
    pins = Counter(cell_pin for name, nets, cell in instances(words_list)
                   for cell_pin in [(cell, index) for index, node in enumerate(nets) if node == net])
    wire = sum(farads(words[3]) for words in words_list
               if words[0].lower().startswith("c") and net in words[1:3])
    return pins, wire


def check_gate(text):
    """The gate block's two PFD-side nets load alike and the logic's tap is buffered."""
    names = ports(text, "ref_gate")
    body = cards(text, "ref_gate")
    ref_pins, ref_wire = loads(body, "ref_pfd")
    fb_pins, fb_wire = loads(body, "fb_pfd")
    if ref_pins != fb_pins or abs(ref_wire - fb_wire) > 1e-18:
        raise AssertionError(f"ref_pfd {dict(ref_pins)} {ref_wire:g} F against fb_pfd {dict(fb_pins)} {fb_wire:g} F")
    ref_in, _ = loads(body, "ref")
    fb_in, _ = loads(body, "fb")
    if sorted(cell for cell, _ in ref_in.elements()) != sorted(cell for cell, _ in fb_in.elements()):
        raise AssertionError(f"ref pins {dict(ref_in)} against fb pins {dict(fb_in)}")
    if not {"ref_pfd", "fb_pfd", "ref_gated"} <= set(names):
        raise AssertionError("ref_gate has no separate tap for the logic")
    drivers = [row for row in instances(body) if row[1] and row[1][-1] == "ref_gated"]
    if len(drivers) != 1 or drivers[0][1][0] != "ref_pfd":
        raise AssertionError("the logic's tap is not one buffer from ref_pfd")
    return names


def check_deck(text, names):
    """A deck holds the top's gate, the PFD on its outputs and the logic's flop on its tap."""
    rows = instances(cards(text))
    gates = [nets for _, nets, cell in rows if cell == "ref_gate"]
    if len(gates) != 1:
        raise AssertionError(f"{len(gates)} ref_gate instances")
    net = dict(zip(names, gates[0]))
    pfds = [nets for _, nets, cell in rows if cell == "pfd"]
    if len(pfds) != 1 or pfds[0][2:5] != [net["ref_pfd"], net["fb_pfd"], net["pfd_rst"]]:
        raise AssertionError(f"PFD inputs {pfds} are not the gate's outputs {net}")
    if net["ref_pfd"] == net["fb_pfd"]:
        raise AssertionError("PFD inputs joined")
    flops = [nets for _, nets, cell in rows if cell.endswith("dfxtp_1") and nets[0] == net["ref_gated"]]
    if not flops:
        raise AssertionError("no logic flop on the gate's tap")
    return net


def test_gate_loads_both_pfd_inputs_alike():
    names = check_gate(GATE.read_text())
    assert names[:2] == ["vdd", "vss"]


def test_gate_check_catches_the_unequal_load():
    text = GATE.read_text().replace("cw_fb_pfd    fb_pfd    vss 5f", "cw_fb_pfd    fb_pfd    vss 4f")
    with pytest.raises(AssertionError):
        check_gate(text)
    # the logic's clock and route straight on the gate output, as before the repair
    text = re.sub(r"(?m)^xtap .*$", "cw_tap ref_pfd vss 10f", GATE.read_text())
    with pytest.raises(AssertionError):
        check_gate(text)
    with pytest.raises(AssertionError):
        check_gate(re.sub(r"(?m)^xrel_dum .*$", "", GATE.read_text()))


def test_top_puts_no_other_load_on_pfd_inputs():
    names = ports(GATE.read_text(), "ref_gate")
    body = cards(TOP.read_text(), "pll_top")
    net = check_deck("\n".join(" ".join(words) for words in body)
                     + "\nxlogic ref_gated 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1", names)
    for side in ("ref_pfd", "fb_pfd"):
        pins, wire = loads(body, net[side])
        assert wire == 0 and sum(pins.values()) == 2, (side, pins, wire)


def test_detector_bench_holds_the_gate():
    names = ports(GATE.read_text(), "ref_gate")
    text = BENCH.read_text()
    check_deck(text, names)
    assert "$ROOT/spice/ref_gate.spice" in text
    swapped = text.replace("pfd_rst up upb dn dnb", "pfd_rst dn dnb up upb").replace(
        "xpfd        vdd 0 ref_pfd fb_pfd", "xpfd        vdd 0 fb_pfd ref_pfd")
    with pytest.raises(AssertionError):
        check_deck(swapped, names)


def test_fit_deck_holds_the_gate():
    names = ports(GATE.read_text(), "ref_gate")
    text = fit.detector_deck("header.spice", "netlist.spice", 1.8, [0.0, 1e-11], fit.FINE_START, 30e-9, "trial", 2)
    check_deck(text, names)
    with pytest.raises(AssertionError):
        check_deck(text.replace("xgated_flop ref_gated", "xgated_flop ref_pfd"), names)


def test_settling_run_holds_the_gate():
    names = ports(GATE.read_text(), "ref_gate")
    text = "\n".join(model.transistor_detector(1.8, 2))
    net = check_deck(text, names)
    assert net["ref"] == "ref" and net["fb"] == "fb" and net["fb_rst"] == "fb_rst"
    assert "v(xgate.xlatch.a_642_307#)=1.8" in text
