import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOADS = sorted((ROOT / "spice" / "wire_loads").glob("*.spice"))


def subckt_nodes(cell):
    """Ports and inner nets of the .subckt in spice/CELL.spice."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)^\.ends", text)
    assert body, f"spice/{cell}.spice has no .subckt {cell}"
    lines = re.sub(r"\n\+", " ", body[1]).splitlines()
    nodes = set(lines[0].split())
    for line in lines[1:]:
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if words and words[0][0].lower() == "x":
            nodes.update(words[1:-1])
    return nodes


def load_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def test_every_load_file_is_built_in():
    listed = re.search(r"(?m)^LOADED_CELLS := (.*)$", (ROOT / "Makefile").read_text())[1].split()
    assert sorted(listed) == [path.stem for path in LOADS]


@pytest.mark.parametrize("path", LOADS, ids=lambda path: path.stem)
def test_loads_sit_on_nets_of_their_cell(path):
    nodes = subckt_nodes(path.stem)
    assert load_lines(path)
    for words in load_lines(path):
        assert len(words) == 5 and words[3] == "cparasitic", words
        assert words[1] in nodes and words[2] in nodes, f"{words[0]} names a net that {path.stem} does not have"
        value = re.fullmatch(r"c=([0-9.]+)f", words[4])
        assert value and 0 < float(value[1]) < 200, words


def test_subckt_nodes_finds_inner_nets_and_not_models():
    nodes = subckt_nodes("trim_array")
    assert {"c1", "bottom0", "bottom5", "trim0_n", "vss"} <= nodes
    assert not nodes & {"cap_cmim", "sg13_lv_nmos", "bottom6"}


def test_loads_go_in_just_before_ends():
    subprocess.run(["make", "-s", "-B", "build/schematic/trim_array.spice"], cwd=ROOT, check=True, capture_output=True)
    source = (ROOT / "spice" / "trim_array.spice").read_text().splitlines()
    loads = (ROOT / "spice" / "wire_loads" / "trim_array.spice").read_text().splitlines()
    built = (ROOT / "build" / "schematic" / "trim_array.spice").read_text().splitlines()
    assert built == source[:-1] + loads + source[-1:]
    assert source[-1] == ".ends trim_array"
