import pytest

from letra.bench import mismatch_header

# the lines of a slow corner's header as signoff writes it, typed in
SLOW = """\
* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.include /kit/models/sg13g2_bondpad.lib
.option seed=1
.temp -20
.param vdd=3.135
"""


def test_every_section_with_a_twin_draws_mismatch_and_the_seed_is_fixed():
    text = mismatch_header(SLOW, 7)
    lines = text.splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=7"]
    assert ".temp -20" in lines and ".param vdd=3.135" in lines


def test_typical_and_fast_sections_keep_their_process():
    text = mismatch_header(SLOW.replace("mos_ss", "mos_ff").replace("res_wcs", "res_typ"), 1)
    assert ".lib /kit/models/cornerMOShv.lib mos_ff_mismatch" in text.splitlines()
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in text.splitlines()
    assert "mos_ss" not in text


def test_header_without_resistor_section_fails():
    with pytest.raises(ValueError, match="res"):
        mismatch_header(SLOW.replace(".lib /kit/models/cornerRES.lib res_wcs\n", ""), 1)


def test_garbled_or_empty_header_fails():
    with pytest.raises(ValueError):
        mismatch_header(SLOW.replace("mos_ss", "mos_xx"), 1)
    with pytest.raises(ValueError):
        mismatch_header("", 1)


class Recorder:
    """Takes the Stepper's commands and answers every output as high."""

    def __init__(self):
        self.stops = []

    def command(self, text):
        return ""

    def advance(self, until, step=None, stop=None):
        self.stops.append(until)

    def last(self, name):
        return 1.0


def test_stepper_pauses_after_each_edge_and_the_pause_can_change():
    from letra.bench import PERIOD, Stepper, edge

    recorder = Recorder()
    stepper = Stepper(recorder, ["q"], 1.2)
    assert list(stepper.run()) == [True]
    stepper.pause = 1.5e-9
    stepper.run()
    stepper.pause = 4.5e-9
    stepper.run()
    assert recorder.stops == pytest.approx([edge(0) + 4.5e-9, edge(1) + 1.5e-9, edge(2) + 4.5e-9], abs=1e-15)
    assert edge(1) - edge(0) == pytest.approx(PERIOD)


def test_slice_paths_through_each_level():
    from letra.bench import slice_paths
    body = "xdut vin a b letra_flash\nxone vin tap q\n+ vdda vddl vss letra_slice\nxarr a b letra_array\n"
    paths = slice_paths(body)
    assert paths[:2] == ["xdut.xarray.xslice1", "xdut.xarray.xslice2"]
    assert "xone" in paths and "xarr.xslice15" in paths
    assert len(paths) == 31


def test_slice_paths_without_a_slice_fails():
    from letra.bench import slice_paths
    with pytest.raises(SystemExit):
        slice_paths("xclock clk a b letra_clock_driver\n")


def test_extracted_slice_is_told_from_the_schematic_levels():
    from letra.bench import extracted_slice, without_subcircuit
    cells = ".subckt letra_ladder a b\n.ends\n.SUBCKT letra_slice VIN TAP\nX0 a b\n.ends letra_slice\n.subckt x y\n.ends\n"
    assert extracted_slice(cells)
    assert not extracted_slice(".subckt letra_slice_wells W1 W2 VSS\n.ends\n")
    stripped = without_subcircuit(cells, "letra_slice")
    assert not extracted_slice(stripped)
    assert ".subckt letra_ladder a b" in stripped and ".subckt x y" in stripped and "X0" not in stripped


class FakeCorner:
    def __init__(self, folder, cells):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* header\n")
        self.netlist.write_text(cells)


EXTRACTED = """.subckt letra_slice VIN TAP Q VDDA VSS
X0 outp xpreamp_w1 in xpreamp_w1 sg13_hv_pmos w=5u l=0.5u
X1 outm xpreamp_w2 in xpreamp_w2 sg13_hv_pmos w=5u l=0.5u
.ends letra_slice
.subckt letra_ladder A B
.ends
"""


def included(path):
    return [line.split(None, 1)[1] for line in path.read_text().splitlines() if line.startswith(".include")]


def test_deck_takes_the_extracted_slice_and_attaches_the_wells(tmp_path, monkeypatch):
    from letra import bench
    wells = tmp_path / "wells.spice"
    wells.write_text(".subckt letra_slice_wells W1 W2 VSS\n.ends\n")
    monkeypatch.setattr(bench, "WELLS", wells)
    corner = FakeCorner(tmp_path, EXTRACTED)
    path = bench.deck(corner, "case", "xdut vin a b letra_array\n")
    includes = included(path)
    assert not any(line.endswith("letra_slice.spice") for line in includes)
    assert any(line.endswith("letra_array.spice") for line in includes) and str(wells) in includes
    attached = [line for line in path.read_text().splitlines() if line.startswith("xwells_")]
    assert len(attached) == 15
    assert attached[0] == "xwells_xdut_xslice1 xdut.xslice1.xpreamp_w1 xdut.xslice1.xpreamp_w2 vss letra_slice_wells"


def test_schematic_deck_drops_the_extracted_slice(tmp_path):
    from letra import bench
    corner = FakeCorner(tmp_path, EXTRACTED)
    path = bench.deck(corner, "case", "xdut vin a b letra_array\n", schematic=True)
    includes = included(path)
    assert any(line.endswith("letra_slice.spice") for line in includes)
    cells = (tmp_path / "case_cells.spice").read_text()
    assert ".subckt letra_ladder" in cells and "letra_slice" not in cells
    assert "xwells" not in path.read_text()


def test_schematic_cells_are_left_alone(tmp_path):
    from letra import bench
    corner = FakeCorner(tmp_path, ".subckt letra_preamp IN TAP\n.ends\n")
    path = bench.deck(corner, "case", "xslice vin tap q letra_slice\n")
    assert any(line.endswith("letra_slice.spice") for line in included(path))
    assert "xwells" not in path.read_text()


def test_extraction_without_well_nets_fails(tmp_path, monkeypatch):
    from letra import bench
    corner = FakeCorner(tmp_path, EXTRACTED.replace("xpreamp_w2", "xpreamp_n7"))
    with pytest.raises(SystemExit, match="xpreamp_w2"):
        bench.deck(corner, "case", "xdut vin a b letra_array\n")


def test_missing_wells_file_fails(tmp_path, monkeypatch):
    from letra import bench
    monkeypatch.setattr(bench, "WELLS", tmp_path / "absent.spice")
    corner = FakeCorner(tmp_path, EXTRACTED)
    with pytest.raises(SystemExit, match="make layout"):
        bench.deck(corner, "case", "xdut vin a b letra_array\n")
