import re
from pathlib import Path

ROOT = Path(__file__).parent.parent


def subcircuit(path, name):
    """Instance lines of one subcircuit, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert match, f"{path.name} has no subcircuit {name}"
    lines = [" ".join(line.split("$")[0].split()) for line in match.group(0).splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def test_open_loop_top_is_the_design_top():
    # The ladder CMFB testbench keeps its own copy of the top level, whose only
    # difference is that each amplifier output stays apart from its trim gates.
    design = subcircuit(ROOT / "design" / "wiltune.spice", "wiltune")
    bench = subcircuit(ROOT / "benches" / "ladder_cmfb_loop.sp", "wiltune")
    joined = [line.replace("cmfb1 cmfb2 cmfb3 vcmfb1", "vcmfb1 vcmfb2 vcmfb3 vcmfb1") for line in bench]
    assert joined == design
    assert joined != bench
