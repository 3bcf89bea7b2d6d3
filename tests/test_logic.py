# When strings of the stage cells

import functools
import itertools
import re
from collections import Counter
from pathlib import Path

import pytest

from opvar import logic
from opvar.kits import load_kit

# Side states that sensitise each pin, with the output sense, written out
# from the truth tables below rather than computed by logic.py
EXPECTED = {
    ("sky130", "xor2_1"): {
        "A": [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")],
        "B": [({"A": 0}, "positive_unate"), ({"A": 1}, "negative_unate")],
    },
    ("sky130", "nor3_1"): {
        "A": [({"B": 0, "C": 0}, "negative_unate")],
        "B": [({"A": 0, "C": 0}, "negative_unate")],
        "C": [({"A": 0, "B": 0}, "negative_unate")],
    },
    ("sky130", "mux2i_1"): {
        "A0": [({"A1": 0, "S": 0}, "negative_unate"), ({"A1": 1, "S": 0}, "negative_unate")],
        "A1": [({"A0": 0, "S": 1}, "negative_unate"), ({"A0": 1, "S": 1}, "negative_unate")],
        "S": [({"A0": 0, "A1": 1}, "negative_unate"), ({"A0": 1, "A1": 0}, "positive_unate")],
    },
    ("ihp", "xor2_1"): {
        "A": [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")],
        "B": [({"A": 0}, "positive_unate"), ({"A": 1}, "negative_unate")],
    },
    ("ihp", "nor3_1"): {
        "A": [({"B": 0, "C": 0}, "negative_unate")],
        "B": [({"A": 0, "C": 0}, "negative_unate")],
        "C": [({"A": 0, "B": 0}, "negative_unate")],
    },
    ("ihp", "mux2_1"): {
        "A0": [({"A1": 0, "S": 0}, "positive_unate"), ({"A1": 1, "S": 0}, "positive_unate")],
        "A1": [({"A0": 0, "S": 1}, "positive_unate"), ({"A0": 1, "S": 1}, "positive_unate")],
        "S": [({"A0": 0, "A1": 1}, "positive_unate"), ({"A0": 1, "A1": 0}, "negative_unate")],
    },
}

# Truth tables of the cells
TRUTH = {
    "xor2_1": lambda v: v["A"] ^ v["B"],
    "nor3_1": lambda v: 1 - (v["A"] | v["B"] | v["C"]),
    "mux2i_1": lambda v: 1 - (v["A1"] if v["S"] else v["A0"]),
    "mux2_1": lambda v: v["A1"] if v["S"] else v["A0"],
}

CASES = [(kit, cell, pin) for (kit, cell), pins in EXPECTED.items() for pin in pins]


@pytest.fixture(scope="module")
def kits():
    print("loading sky130 and ihp")
    return {name: load_kit(name) for name in ("sky130", "ihp")}


def group_end(text: str, start: int) -> int:
    """Index after the brace that closes the group opened at `start`."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise AssertionError(f"group at {start} is not closed")


@functools.cache
def liberty_text(path: Path) -> str:
    return path.read_text()


def shipped_function(kit, cell: str) -> str:
    """Function of the output pin as the kit's own Liberty spells it."""
    text = liberty_text(kit.liberty)
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    assert match, f"no cell {cell} in {kit.liberty}"
    body = text[match.start():group_end(text, match.end() - 1)]
    output = kit.output(cell)
    match = re.search(rf'\bpin\s*\(\s*"?{re.escape(output)}"?\s*\)\s*\{{', body)
    assert match, f"no pin {output} in {cell}"
    pin = body[match.start():group_end(body, match.end() - 1)]
    found = re.findall(r'^\s*function\s*:\s*"([^"]*)"\s*;', pin, re.M)
    assert len(found) == 1, f"pin {output} of {cell} has {len(found)} functions"
    return found[0]


def read_when(text: str) -> dict[str, int]:
    """Side state that a when string names, read without logic.py."""
    side = {}
    for term in text.split("&"):
        term = term.strip()
        assert re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", term), f"when {text!r} has the term {term!r}"
        name = term.lstrip("!")
        assert name not in side, f"when {text!r} names {name} twice"
        side[name] = 0 if term.startswith("!") else 1
    return side


def sensitising(truth, inputs: list[str], pin: str) -> list[dict[str, int]]:
    """Every side state under which toggling pin toggles the output."""
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if truth({**side, pin: 0}) != truth({**side, pin: 1}):
            states.append(side)
    return states


# Kit functions

@pytest.mark.parametrize("kit_name, short", sorted(EXPECTED))
def test_kit_functions_match_the_truth_tables(kits, kit_name, short):
    kit = kits[kit_name]
    cell = kit.cell_name(short)
    inputs = kit.inputs(cell)
    spellings = {"config": kit.function(cell), "kit Liberty": shipped_function(kit, cell)}
    print(f"{cell}: inputs {' '.join(inputs)}, " + ", ".join(f"{k} {v!r}" for k, v in spellings.items()))
    assert sorted(inputs) == sorted(EXPECTED[(kit_name, short)])
    for where, function in spellings.items():
        evaluate, pins = logic.parse_function(function)
        assert sorted(pins) == sorted(inputs), where
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            values = dict(zip(inputs, levels))
            assert evaluate(values) == TRUTH[short](values), f"{where} {function!r} at {values}"


# When strings

@pytest.mark.parametrize("kit_name, short, pin", CASES)
def test_when_strings_sensitise_the_pin(kits, kit_name, short, pin):
    kit = kits[kit_name]
    cell = kit.cell_name(short)
    inputs = kit.inputs(cell)
    truth = TRUTH[short]
    for function in (kit.function(cell), shipped_function(kit, cell)):
        states = logic.side_states(function, inputs, pin)
        whens = [logic.when_string(side) for side, _ in states]
        print(f"{cell} {pin} from {function!r}: " + ", ".join(f"{w} {s}" for w, (_, s) in zip(whens, states)))

        # Toggle the pin under each when and check the output and its sense
        for when, (side, sense) in zip(whens, states):
            named = read_when(when)
            assert named == side and sorted(named) == sorted(name for name in inputs if name != pin)
            low, high = truth({**named, pin: 0}), truth({**named, pin: 1})
            assert low != high, f"{when} does not sensitise {pin}"
            assert sense == ("positive_unate" if high == 1 else "negative_unate"), f"{when}: {sense}"

        # Check that every sensitising state appears exactly once
        listed = Counter(tuple(sorted(read_when(when).items())) for when in whens)
        wanted = Counter(tuple(sorted(side.items())) for side in sensitising(truth, inputs, pin))
        assert listed == wanted
        assert sorted(states, key=lambda s: sorted(s[0].items())) == sorted(
            EXPECTED[(kit_name, short)][pin], key=lambda s: sorted(s[0].items()))


def test_read_when_rejects_garbled_strings():
    assert read_when("!A0&A1") == {"A0": 0, "A1": 1}
    for text in ("", "A&", "A|B", "A&!A"):
        with pytest.raises(AssertionError):
            read_when(text)
