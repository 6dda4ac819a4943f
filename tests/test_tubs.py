import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from alrik import kit, testcells
from alrik.tubs import TubCheckError, check_tubs

ROOT = Path(__file__).resolve().parents[1]
BODIES = ["BN", "BHN"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("tubs") / "isolated_nmos.gds"
    testcells.isolated().write_gds(path)
    return path


def fault(script, built, tmp_path, *arguments):
    out = tmp_path / "damaged.gds"
    subprocess.run([sys.executable, ROOT / "tests/faults" / script, built, *arguments, "--out", out], check=True)
    return out


def statuses(records):
    return {record.subject: record.status for record in records}


def test_test_cell_passes(built):
    records = check_tubs(built, BODIES, "VSS", top="isolated_nmos")
    assert len(records) == 4 and all(record.status == "PASS" for record in records)


def test_gap_in_the_well_ring_fails(built, tmp_path):
    records = check_tubs(fault("cut_well_ring.py", built, tmp_path, "isolated_n"), BODIES, "VSS", top="isolated_nmos")
    found = statuses(records)
    assert found["BN"] == "FAIL" and found["BHN"] == "PASS"
    assert "substrate" in next(record.reason for record in records if record.subject == "BN")
    assert sorted(found.values()) == ["FAIL", "FAIL", "PASS", "PASS"]


def test_no_buried_layer_fails(built, tmp_path):
    records = check_tubs(fault("delete_buried_layer.py", built, tmp_path), BODIES, "VSS", top="isolated_nmos")
    assert all(record.status == "FAIL" for record in records)


def test_buried_layer_short_of_the_hole_fails(built, tmp_path):
    # nBuLay that leaves a strip of the tub open to the wafer below isolates nothing
    layout = db.Layout()
    layout.read(str(built))
    cell = layout.cell("isolated_hn")
    shapes = cell.shapes(layout.find_layer(*kit.LAYERS["nBuLay"]))
    box = db.Region(shapes).bbox()
    shapes.clear()
    shapes.insert(db.Box(box.left, box.bottom, box.right, box.top - 2000))
    layout.write(str(tmp_path / "short.gds"))
    found = statuses(check_tubs(tmp_path / "short.gds", BODIES, "VSS", top="isolated_nmos"))
    assert found["BHN"] == "FAIL" and found["BN"] == "PASS"


def test_bodies_shorted_together(built):
    records = check_tubs(built, ["BN", "BN"], "VSS", top="isolated_nmos")
    assert [record.status for record in records[:2]] == ["PASS", "FAIL"]
    assert "shorted to BN" in records[1].reason


def test_body_without_label(built):
    found = statuses(check_tubs(built, ["BN", "BX"], "VSS", top="isolated_nmos"))
    assert found["BX"] == "FAIL"
    # The hv gate's tub is tied to BHN, which is not listed
    assert sorted(found.values()).count("FAIL") == 2


def test_well_ring_is_no_body(built):
    records = check_tubs(built, ["WN", "WHN"], "VSS", top="isolated_nmos")
    assert all(record.status == "FAIL" for record in records if record.subject.startswith("NMOS"))


def test_substrate_label_checked(built):
    records = check_tubs(built, BODIES, "BN", top="isolated_nmos")
    assert records[0].status == "FAIL" and "substrate" in records[0].reason


def test_command_line(built, tmp_path):
    def run(*arguments):
        return subprocess.run([sys.executable, "-m", "alrik.tubs", *map(str, arguments)], capture_output=True,
                              text=True, cwd=ROOT)

    clean = run(built, *BODIES, "--top", "isolated_nmos")
    assert clean.returncode == 0 and clean.stdout.strip().endswith("tubs: PASS")
    damaged = run(fault("cut_well_ring.py", built, tmp_path, "isolated_n"), *BODIES, "--top", "isolated_nmos")
    assert damaged.returncode == 1 and "tubs: FAIL (2 of 4)" in damaged.stdout
    missing = run(tmp_path / "none.gds", *BODIES)
    assert missing.returncode == 2


def test_missing_gds(tmp_path):
    with pytest.raises(TubCheckError):
        check_tubs(tmp_path / "none.gds", BODIES, "VSS")
