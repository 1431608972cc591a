import copy
import importlib.util
import pathlib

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
    drawn = core.draw(cell)
    texts = [label.text for label in drawn.labels]
    assert sorted(texts) == sorted(PORTS[cell])
    assert {(label.layer, label.texttype) for label in drawn.labels} <= set(core.LABEL.values())


def test_dac_switch_pair_is_mirrored():
    drawn = core.draw("pipsa_dac_unit")
    positions = {label.text: label.origin for label in drawn.labels}
    # d and db share one track, at mirrored places about the axis
    assert positions["d"][1] == pytest.approx(positions["db"][1])
    assert positions["d"][0] == pytest.approx(-positions["db"][0])
    assert positions["d"][0] < 0


def test_resize_is_one_table_entry(monkeypatch):
    (_, low), (_, high) = core.draw("pipsa_dac_unit").bounding_box()
    sizes = copy.deepcopy(core.SIZES)
    sizes["pipsa_dac_unit"]["xm3"] = (3, 0.15, 1)
    monkeypatch.setattr(core, "SIZES", sizes)
    (_, wide_low), (_, wide_high) = core.draw("pipsa_dac_unit").bounding_box()
    # the switch, now the tallest device, lifts the tracks by its extra micron
    assert wide_high - wide_low == pytest.approx(high - low + 1.0)


def test_missing_strap_fails(monkeypatch):
    plans = copy.deepcopy(core.PLANS)
    del plans["pipsa_comparator"]["straps"]["sn"]
    monkeypatch.setattr(core, "PLANS", plans)
    with pytest.raises(ValueError, match="straps"):
        core.draw("pipsa_comparator")


def test_device_missing_from_the_table_fails(monkeypatch):
    sizes = copy.deepcopy(core.SIZES)
    del sizes["pipsa_retime"]["xm25"]
    monkeypatch.setattr(core, "SIZES", sizes)
    with pytest.raises(ValueError, match="different devices"):
        core.draw("pipsa_retime")


def test_off_grid_finger_fails(monkeypatch):
    sizes = copy.deepcopy(core.SIZES)
    sizes["pipsa_retime"]["xm3"] = (3.005, 0.15, 2)
    monkeypatch.setattr(core, "SIZES", sizes)
    with pytest.raises(ValueError, match="grid"):
        core.draw("pipsa_retime")
