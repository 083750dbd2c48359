"""The held-phase benches wire the blocks exactly as netlist/tamset.spice does."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# nets that the held decks break with a loop probe, and the node they stand for
PROBED = {"tp_ota": "tp", "tn_ota": "tn", "cmc_ota": "cmc"}

# outputs of the logic that the test-mode deck drives from sources in its place
LOGIC_OUTPUTS = {"clk_gated", "sel_norm", "sel_short", "sel_force", "sense"}


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def instances(lines):
    """Subcircuit instances as name -> (cell, nodes), with ground written as vss."""
    found = {}
    for line in lines:
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        cell = next(word for word in reversed(words) if "=" not in word)
        index = words.index(cell)
        nodes = ["vss" if node == "0" else node for node in words[1:index]]
        found[words[0]] = (cell, nodes)
    return found


def top_level():
    lines = logical_lines(ROOT / "netlist" / "tamset.spice")
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt tamset "))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return instances(lines[start + 1:end])


def held(*names):
    found = {}
    for name in names:
        found.update(instances(logical_lines(BENCHES / name)))
    for name, (cell, nodes) in found.items():
        found[name] = (cell, [PROBED.get(node, node) for node in nodes])
    return found


def sources(path):
    return [line.lower().split()[1:3] for line in logical_lines(path) if line.lower().startswith("v")]


def includes(path):
    return {Path(word).name for line in logical_lines(path) if line.lower().startswith(".include")
            for word in line.split()[1:]}


def test_top_level_parses():
    top = top_level()
    assert {"xlogic", "xclk", "xota", "xcmfb", "xcaps", "xsw", "xmux", "xbias"} <= set(top)


def test_held_stage_with_logic_matches_top_level():
    assert held("held_stage.inc", "held_logic.inc") == top_level()


def test_probes_sit_only_on_the_ota_pins():
    raw = instances(logical_lines(BENCHES / "held_stage.inc"))
    for name, (_, nodes) in raw.items():
        if name != "xota":
            assert not set(nodes) & set(PROBED), name


@pytest.mark.parametrize("deck", ["loop.sp", "noise.sp", "held_devices.sp"])
def test_held_decks_take_the_whole_stage(deck):
    assert {"held_stage.inc", "held_logic.inc"} <= includes(BENCHES / deck)


def test_test_mode_deck_replaces_only_the_logic():
    deck = BENCHES / "test_loop.sp"
    assert "held_stage.inc" in includes(deck)
    assert "held_logic.inc" not in includes(deck)
    wired = held("held_stage.inc", "test_loop.sp")
    top = top_level()
    del top["xlogic"]
    assert wired == top
    driven = {node for pair in sources(deck) for node in pair}
    assert LOGIC_OUTPUTS <= driven


def test_a_changed_net_is_caught(tmp_path):
    text = (BENCHES / "held_stage.inc").read_text()
    changed = tmp_path / "held_stage.inc"
    changed.write_text(re.sub(r"^xcaps tp tn b1p b2p", "xcaps tp tn b2p b1p", text, flags=re.M))
    found = instances(logical_lines(changed))
    found.update(instances(logical_lines(BENCHES / "held_logic.inc")))
    found = {name: (cell, [PROBED.get(node, node) for node in nodes]) for name, (cell, nodes) in found.items()}
    assert found != top_level()
