# ==========================================================================
# test_core_wiring.py: convert deck wires the core as the top cell
# ==========================================================================
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ("nbias", "cgen", "cfc")


def instances(lines, ports):
    """Block instances as (name, nodes, cell, params), ports renamed."""
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = next((w for w in words[1:] if w.lower() in BLOCKS), None)
        if cell is None:
            continue
        at = words.index(cell)
        nodes = [ports.get(n.lower(), n.lower()) for n in words[1:at]]
        found.append((words[0].lower(), tuple(nodes), cell.lower(), tuple(words[at + 1:])))
    return sorted(found)


def top_cell():
    text = (ROOT / "cells" / "celsius.spice").read_text().splitlines()
    start = next(k for k, l in enumerate(text) if l.lower().startswith(".subckt celsius "))
    end = next(k for k in range(start, len(text)) if text[k].lower().startswith(".ends"))
    pins = text[start].split()[2:]
    # The deck's own names for the top cell's pins.
    deck = {"vdd": "vdd", "vss": "0", "vref": "vref", "en": "en", "ck1": "ck1", "ck2": "ck2"}
    return instances(text[start + 1:end], {p.lower(): deck[p.lower()] for p in pins})


def deck_core():
    return instances((ROOT / "benches" / "convert.sp").read_text().splitlines(), {})


def test_deck_matches_top_cell():
    assert deck_core() == top_cell()


def test_four_blocks_found():
    assert sorted(i[2] for i in top_cell()) == ["cfc", "cfc", "cgen", "nbias"]


def test_a_swapped_wire_is_seen(tmp_path):
    text = (ROOT / "benches" / "convert.sp").read_text()
    swapped = text.replace("Xgen  vdd 0 vref en ir ibc i1 i2 cgen", "Xgen  vdd 0 vref en ir ibc i2 i1 cgen")
    assert swapped != text
    assert instances(swapped.splitlines(), {}) != top_cell()
