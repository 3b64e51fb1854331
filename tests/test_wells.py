import pytest

import klayout.db as db

from letra import wells


def draw(path, boxes, labels, cell="letra_case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    well = layout.layer(*wells.NWELL)
    text = layout.layer(*wells.METAL1_TEXT)
    for box in boxes:
        top.shapes(well).insert(db.DBox(*box))
    for name, x, y in labels:
        top.shapes(text).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def test_rectangle_well(tmp_path):
    path = draw(tmp_path / "one.gds", [(0, 0, 4, 5)], [("W1", 1, 1)])
    [(net, area, perimeter)] = wells.junctions(path, "letra_case", nets=("W1",))
    assert net == "W1"
    assert area == pytest.approx(20e-12)
    assert perimeter == pytest.approx(18e-6)


def test_stepped_well_is_measured_whole(tmp_path):
    # an 8 x 6 well less a 1 x 2 corner, drawn as two boxes
    path = draw(tmp_path / "step.gds", [(0, 0, 7, 6), (7, 2, 8, 6)], [("W1", 7.5, 3)])
    [(_, area, perimeter)] = wells.junctions(path, "letra_case", nets=("W1",))
    assert area == pytest.approx(46e-12)
    assert perimeter == pytest.approx(28e-6)


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_each_labelled_well_is_reported_once(tmp_path, order):
    # the W2 well carries two labels
    boxes = [(0, 0, 10, 5), (20, 0, 22, 3)]
    labels = [("W1", 1, 1), ("W1", 21, 1), ("W2", 40, 40)]
    if order == "small first":
        boxes.reverse()
        labels = [labels[1], labels[0]]
    path = draw(tmp_path / "two.gds", boxes + [(39, 39, 41, 41)], labels + [("W2", 40, 40)])
    found = wells.junctions(path, "letra_case")
    areas = sorted(round(area * 1e12, 3) for net, area, _ in found if net == "W1")
    assert areas == [6.0, 50.0]
    assert [round(area * 1e12, 3) for net, area, _ in found if net == "W2"] == [4.0]


def test_label_outside_every_well_fails(tmp_path):
    path = draw(tmp_path / "out.gds", [(0, 0, 4, 5)], [("W1", 6, 1), ("W2", 1, 1)])
    with pytest.raises(SystemExit, match="lies in no n-well"):
        wells.junctions(path, "letra_case")


def test_missing_label_fails(tmp_path):
    path = draw(tmp_path / "nolabel.gds", [(0, 0, 4, 5)], [("W1", 1, 1)])
    with pytest.raises(SystemExit, match="no label W2"):
        wells.junctions(path, "letra_case")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        wells.junctions(tmp_path / "absent.gds", "letra_case")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream file")
    with pytest.raises(SystemExit, match="unreadable"):
        wells.junctions(garbled, "letra_case")


def test_spice_subcircuit_carries_the_sizes():
    text = wells.spice([("W1", 20e-12, 18e-6), ("W2", 14e-12, 16.36e-6), ("W1", 5e-12, 9e-6)])
    assert text.splitlines() == [".subckt letra_slice_wells W1 W2 VSS",
                                 "XWELL1 W1 VSS ddnwpsub ab=2e-11 pb=1.8e-05",
                                 "XWELL2 W2 VSS ddnwpsub ab=1.4e-11 pb=1.636e-05",
                                 "XWELL3 W1 VSS ddnwpsub ab=5e-12 pb=9e-06",
                                 ".ends"]
