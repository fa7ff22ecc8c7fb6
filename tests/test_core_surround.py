from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HELD_DEVICES = ("xp1", "xp2", "xn3", "xp4", "xn5", "xn6", "cw_x", "cw_y")


def subcircuit(text, name):
    """Element lines of one subcircuit by their names, without comments after a $."""
    lines, inside = {}, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return lines
        elif inside and not words[0].startswith("*"):
            lines[words[0]] = words[1:]
    raise ValueError(f"no subcircuit {name}")


def top_lines(text):
    """Lines outside every subcircuit, comments dropped."""
    lines, depth = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0:
            lines.append(" ".join(words))
    return lines


def held_and_slice(held_text=None):
    held = subcircuit(held_text or (ROOT / "benches/core_surround_held.spice").read_text(), "fdc_slice_held")
    slice_text = (ROOT / "spice/fdc_slice.spice").read_text()
    return held, subcircuit(slice_text, "fdc_slice_tspc"), subcircuit(slice_text, "fdc_slice")


def test_held_load_is_the_samplers_input_stage():
    held, stage, top = held_and_slice()
    for name in HELD_DEVICES:
        assert held[name] == stage[name], name
    assert held["cw_d"] == top["cw_d"]
    assert set(held) == set(HELD_DEVICES) | {"cw_d"}


def test_a_changed_stage_is_caught():
    text = (ROOT / "benches/core_surround_held.spice").read_text().replace("xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42", "xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.84")
    held, stage, _ = held_and_slice(text)
    assert held["xn3"] != stage["xn3"]


def test_both_surrounds_hold_the_same_front_end_and_wires():
    clocked = top_lines((ROOT / "benches/core_surround.spice").read_text())
    held = top_lines((ROOT / "benches/core_surround_held.spice").read_text())
    slices = lambda lines: [line for line in lines if line.startswith("xfdc_")]
    assert [line for line in clocked if line not in slices(clocked) and not line.startswith(".include")] == \
           [line for line in held if line not in slices(held)]
    assert [line.split()[:5] for line in slices(held)] == [line.split()[:5] for line in slices(clocked)]
    assert len(slices(held)) == 10


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        subcircuit("* nothing\n", "fdc_slice_held")
