"""The sleep operating points' stored patterns (scripts/nodesets.py and the files it writes)."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("nodesets", ROOT / "scripts" / "nodesets.py")
nodesets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodesets)

HOLD = re.compile(r"^Shold_(\d+)_(\d+) xdut\.xcol\[(\d+)\]\.xc\[(\d+)\]_(q|qb) 0 0 icrel swhold$")


def stored(name):
    """Bit held by each cell (row, column) of a file in benches/ or a path: the low node's other side."""
    cells = {}
    path = name if isinstance(name, Path) else ROOT / "benches" / name
    for line in path.read_text().splitlines():
        m = HOLD.match(line)
        if m:
            c, r = int(m.group(3)), int(m.group(4))
            assert (int(m.group(1)), int(m.group(2))) == (c, r)
            cells[(r, c)] = 1 if m.group(5) == "qb" else 0
    assert len(cells) == 256, f"{name}: {len(cells)} cells held"
    return cells


def word(cells, address):
    row, column = address >> 2, address & 3
    return sum(cells[(row, 4 * i + column)] << i for i in range(4))


def test_files_are_the_script_output():
    for pattern in ("checkerboard", "address"):
        text = (ROOT / "benches" / f"sleep_{pattern}.spice").read_text()
        assert text == "\n".join(nodesets.deck_lines(pattern)) + "\n", pattern


def test_address_pattern_words():
    cells = stored("sleep_address.spice")
    # words worked out by hand from A[5:2] xor A[1:0] xor 1010
    assert word(cells, 0) == 0b1010
    assert word(cells, 5) == 0b1010
    assert word(cells, 9) == 0b1001
    assert word(cells, 63) == 0b0110
    assert word(cells, 46) == 0b0011
    for column in range(4):
        assert len({word(cells, 4 * row + column) for row in range(16)}) == 16


def test_checkerboard_words():
    cells = stored("sleep_checkerboard.spice")
    assert word(cells, 0) == 0b0000
    assert word(cells, 1) == 0b1111
    assert word(cells, 4) == 0b1111
    assert word(cells, 63) == 0b0000


def test_operating_point_probes():
    # benches/lib/sleep_op.ngs judges the point from column 0: row 1 holds 1, row 0 holds 0
    for name in ("sleep_checkerboard.spice", "sleep_address.spice"):
        cells = stored(name)
        assert cells[(1, 0)] == 1 and cells[(0, 0)] == 0, name


def test_garbled_file_fails(tmp_path):
    lines = nodesets.deck_lines("address")
    path = tmp_path / "sleep_bad.spice"
    path.write_text("\n".join(line for line in lines if not line.startswith("Shold_3_7 ")) + "\n")
    with pytest.raises(AssertionError):
        stored(path)
    path.write_text("\n".join(lines).replace("Shold_3_7 xdut.xcol[3]", "Shold_3_7 xdut.xcol[4]") + "\n")
    with pytest.raises(AssertionError):
        stored(path)
