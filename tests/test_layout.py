import copy
import importlib.util
import pathlib

import gdstk
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "pipsa_core.py"
spec = importlib.util.spec_from_file_location("pipsa_core", SCRIPT)
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)

PORTS = {
    "pipsa_comparator": {"clk", "inp", "inn", "outp", "outn", "vdda", "vss"},
    "pipsa_retime": {"clk", "inp", "inn", "d", "db", "dout", "vddd", "vss"},
    "pipsa_dac_unit": {"d", "db", "outp", "outn", "vbdac", "vbcas", "vss"},
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_port_is_labelled_once_on_metal(cell):
    drawn = core.draw_cell(cell)
    texts = [label.text for label in drawn.labels]
    assert sorted(texts) == sorted(PORTS[cell])
    assert {(label.layer, label.texttype) for label in drawn.labels} <= set(core.LABEL.values())


def test_flip_flop_pairs_are_mirrored():
    drawn = core.draw("pipsa_retime")
    positions = {label.text: label.origin for label in drawn.labels}
    assert positions["inp"][1] == pytest.approx(positions["inn"][1])
    assert positions["inp"][0] == pytest.approx(-positions["inn"][0])
    assert positions["d"][0] == pytest.approx(-positions["db"][0])
    assert positions["d"][0] < 0


def test_fingers_that_disagree_with_the_chains_fail(monkeypatch):
    fingers = copy.deepcopy(core.FINGERS)
    fingers["pipsa_retime"]["xm18"] = 4
    monkeypatch.setattr(core, "FINGERS", fingers)
    with pytest.raises(ValueError, match="fingers drawn"):
        core.draw("pipsa_retime")


def test_link_between_different_nets_fails(monkeypatch):
    plans = copy.deepcopy(core.PLANS)
    plans["pipsa_comparator"]["links"][0] = ("xm3", "xm3", "d", 0)
    monkeypatch.setattr(core, "PLANS", plans)
    with pytest.raises(ValueError, match="not one net"):
        core.draw("pipsa_comparator")


def test_chain_without_a_shared_net_fails(monkeypatch):
    plans = copy.deepcopy(core.PLANS)
    plans["pipsa_retime"]["nfet"][0] = "xm28 xm1 xm26"
    row = plans["pipsa_retime"]["nfet"]
    row[next(index for index, entry in enumerate(row) if entry.startswith("^xm1"))] = "|"
    monkeypatch.setattr(core, "PLANS", plans)
    with pytest.raises(ValueError, match="cannot share"):
        core.draw("pipsa_retime")


def test_comparator_is_its_own_mirror_image():
    drawn = core.draw("pipsa_comparator")
    (_, _), (_, top) = drawn.bounding_box()
    boxes = set()
    for polygon in drawn.polygons:
        (left, bottom), (right, high) = polygon.bounding_box()
        if bottom > 0.6 and high < top - 0.9:
            boxes.add((polygon.layer, polygon.datatype, round(left, 3), bottom, round(right, 3), high))
    unmatched = [box for box in boxes if (box[0], box[1], -box[4], box[3], -box[2], box[5]) not in boxes]
    # devices all mirrored; only wiring differs, where the cross links stand at two heights and
    # the SR latch's outputs on two tracks that swap between tiers
    assert 0 < len(unmatched) < 0.15 * len(boxes)
    assert {(layer, datatype) for layer, datatype, *_ in unmatched} <= {core.LI, core.MCON, core.MET1, core.VIA1,
                                                                        core.MET2, core.VIA2, core.MET3}


def test_pairs_share_a_track_or_swap_between_tiers():
    tracks = core.pack("cell", "pfet", [("a", "b")], {("pfet", "a"): {-1000, 500}, ("pfet", "b"): {-500, 1000}})
    assert tracks == ({"b": 0, "a": 1}, 2)
    tracks = core.pack("cell", "nfet", [("a", "b")], {("nfet", "a"): {-1000, 500}, ("nfet", "b"): {-500, 1000}})
    assert tracks == ({"a": 0, "b": 1}, 2)
    tracks = core.pack("cell", "nfet", [("a", "b")], {("nfet", "a"): {-3000, -500}, ("nfet", "b"): {500, 3000}})
    assert tracks == ({"a": 0, "b": 0}, 1)


def test_device_missing_from_the_table_fails(monkeypatch):
    fingers = copy.deepcopy(core.FINGERS)
    del fingers["pipsa_retime"]["xm25"]
    monkeypatch.setattr(core, "FINGERS", fingers)
    with pytest.raises(ValueError, match="different devices"):
        core.draw("pipsa_retime")


def test_off_grid_finger_fails(monkeypatch):
    fingers = copy.deepcopy(core.FINGERS)
    fingers["pipsa_retime"]["xm14"] = 3
    monkeypatch.setattr(core, "FINGERS", fingers)
    with pytest.raises(ValueError, match="grid"):
        core.draw("pipsa_retime")


def layer_area(cell, layer):
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sum(polygon.area() for polygon in gdstk.boolean(shapes, [], "or"))


def test_resistor_body_follows_the_netlist():
    drawn = core.draw_cell("pipsa_dac_unit")
    _, _, width, length = core.read_resistors("pipsa_dac_unit")["xr1"]
    assert (width, length) == (1000, 215380)
    strips = core.PLANS["pipsa_dac_unit"]["resistors"]["xr1"]
    # Magic's length plus one width for each bend's corners, times the width
    assert layer_area(drawn, core.POLYRES) == pytest.approx(1.0 * (215.38 + (strips - 1) * 1.0), abs=1e-6)
    bodies = [polygon for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == core.POLYRES]
    (left, _), (right, _) = bodies[0].bounding_box()
    assert right - left == pytest.approx(1.0)
    cuts = [polygon.bounding_box() for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == core.LICON]
    long_cuts = [(low, high) for low, high in cuts if high[1] - low[1] == pytest.approx(2.0)]
    assert len(long_cuts) == 4
    assert all(high[0] - low[0] == pytest.approx(0.19) for low, high in long_cuts)


def test_serpentine_length_as_magic_counts_it():
    height, first, last = core.serpentine(1000, 215380, 6)
    assert 6 * height + 5 * (core.STRIP_GAP - 1000) + first + last == 215380
    height, first, last = core.serpentine(2000, 100005, 4)
    assert 4 * height + 3 * (core.STRIP_GAP - 2000) + first + last == 100005
    with pytest.raises(ValueError, match="even"):
        core.serpentine(1000, 215380, 5)


@pytest.mark.parametrize("garbled", ["w=1 l=2l5.38", "w=1.002 l=215.38", "w=1", "l=215.38 w=1 l=215.38x"])
def test_garbled_resistor_size_fails(garbled, tmp_path, monkeypatch):
    text = (core.ROOT / "netlist" / "pipsa_dac_unit.spice").read_text()
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "pipsa_dac_unit.spice").write_text(text.replace("w=1 l=215.38", garbled))
    monkeypatch.setattr(core, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        core.draw_cell("pipsa_dac_unit")


@pytest.mark.parametrize("cell", ["pipsa_comparator", "pipsa_retime"])
def test_low_threshold_implant_covers_the_latch_nfets_only(cell):
    drawn = core.draw(cell)
    boxes = [polygon.bounding_box() for polygon in drawn.polygons
             if (polygon.layer, polygon.datatype) == core.LVTN]
    devices, _ = core.read_schematic(cell)
    low = [name for name, device in devices.items() if device[2]]
    assert len(low) == 2
    assert len(boxes) == sum(core.FINGERS[cell][name] for name in low)
    centres = sorted(round((x0 + x1) / 2, 3) for (x0, _), (x1, _) in boxes)
    assert centres == sorted(-centre for centre in centres)
    enclosure = core.LOW_THRESHOLD / 1000
    for (x0, y0), (x1, y1) in boxes:
        assert x1 - x0 == pytest.approx(0.15 + 2 * enclosure)
        assert y1 - y0 == pytest.approx(1 + 2 * enclosure)
