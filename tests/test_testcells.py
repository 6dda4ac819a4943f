import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from alrik import kit, testcells
from alrik.rings import RingCheckError, check_rings

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/delete_ring.py"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    assert testcells.main([str(folder)]) == 0
    return folder


def rings(gds, cell):
    return check_rings(gds, ROOT / f"signoff/rings/{cell}.toml", top=cell)


def damaged(built, tmp_path, cell, rings_cells, *options):
    out = tmp_path / f"{cell}.gds"
    subprocess.run([sys.executable, FAULT, built / f"gds/{cell}.gds", *rings_cells, "--out", out, *options], check=True)
    return out


@pytest.mark.parametrize("cell", [cell for cell in testcells.CELLS if cell not in testcells.WITHOUT_MOS])
def test_ring_check_passes_on_test_cells(built, cell):
    records = rings(built / f"gds/{cell}.gds", cell)
    assert records and all(record.status == "PASS" for record in records)


@pytest.mark.parametrize("cell", testcells.WITHOUT_MOS)
def test_cells_without_mos_have_no_gate(built, cell):
    layout = db.Layout()
    layout.read(str(built / f"gds/{cell}.gds"))
    top = layout.cell(cell)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["GatPoly"])))
    assert (activ & poly).is_empty()
    assert not (ROOT / f"signoff/rings/{cell}.toml").exists()


@pytest.mark.parametrize("cell, wrappers", [("mirror_n", ["mirror_n"]), ("mirror_p", ["mirror_p"]),
                                            ("mirror_hvn", ["mirror_hvn"]), ("mirror_hvp", ["mirror_hvp"]),
                                            ("ring", ["ring_n", "ring_p", "ring_hn", "ring_hp"])])
def test_ring_deleted_fails(built, tmp_path, cell, wrappers):
    records = rings(damaged(built, tmp_path, cell, wrappers), cell)
    assert all(record.status == "FAIL" for record in records)


def test_ring_with_gap_fails(built, tmp_path):
    records = rings(damaged(built, tmp_path, "ring", ["ring_n"], "--gap"), "ring")
    assert [record.status for record in records] == ["FAIL", "PASS", "PASS", "PASS"]
    assert "not closed" in records[0].reason


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RingCheckError):
        rings(tmp_path / "none.gds", "ring")


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    result = subprocess.run([sys.executable, "-m", "alrik.rings", garbled, ROOT / "signoff/rings/ring.toml"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "garbled.gds" in result.stdout + result.stderr


def test_netlists_written(built):
    text = (built / "netlist/mirror_n.spice").read_text()
    assert text.startswith("* mirror_n")
    assert ".subckt mirror_n IN OUT VSS" in text


def test_unknown_test_cell(tmp_path):
    with pytest.raises(SystemExit):
        testcells.main([str(tmp_path), "nokit_cell"])
    assert list(tmp_path.iterdir()) == []


def make_list(name):
    """The words of a variable of the Makefile, continuation lines joined."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    for line in text.splitlines():
        if line.startswith(f"{name} ="):
            return line.split("=", 1)[1].split()
    raise AssertionError(f"the Makefile sets no {name}")


def test_cell_lists_agree():
    # A cell left out of one list would be built but never signed off or ring-checked, or the reverse
    library = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())["library"]["cells"]
    assert sorted(make_list("CELLS")) == sorted(testcells.CELLS) == sorted(library)
    assert sorted(make_list("WITHOUT_MOS")) == sorted(testcells.WITHOUT_MOS)
    missing = [cell for cell in testcells.CELLS if cell not in testcells.WITHOUT_MOS
               and not (ROOT / f"signoff/rings/{cell}.toml").is_file()]
    assert missing == []


def test_make_list_missing_fails():
    with pytest.raises(AssertionError):
        make_list("NO_SUCH_LIST")
