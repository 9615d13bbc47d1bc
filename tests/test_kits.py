import json
import os
from pathlib import Path

import pytest

from arlo_bank import kits
from arlo_bank.kits import sg13g2

TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / sg13g2.TECH_JSON


def test_nokit_is_a_clear_error():
    with pytest.raises(kits.KitError, match=r"unknown kit 'nokit': the kits here are sg13g2, sky130"):
        kits.get("nokit")


def test_sky130_names_its_devices_and_rules():
    kit = kits.get("sky130")
    assert kit.NFET == "sky130_fd_pr__nfet_01v8" and kit.MIM == "sky130_fd_pr__cap_mim_m3_1"
    assert kit.XHIGH_PO_WIDTHS[0.35] == "sky130_fd_pr__res_xhigh_po_0p35"
    # rules the primitives lean on, by the kit's names
    assert kit.rule("capm.2b") == 1.2 and kit.rule("poly.8") == 0.25 and kit.rule("licon.1") == 0.17
    assert kit.GRID == 0.005


def test_sg13g2_rules_equal_the_kits_json():
    params = json.loads(TECH.read_text())["techParams"]
    kit = kits.get("sg13g2")
    assert set(kit.RULES) == set(sg13g2.RULE_NAMES)
    for name, value in kit.RULES.items():
        assert value == float(params[name]), name
    assert kit.rule("Cnt_a") == 0.16 and kit.rule("TM1_a") == 1.64 and kit.GRID == 0.005


def test_sg13g2_device_names_and_limits_match_the_kit():
    params = json.loads(TECH.read_text())["techParams"]
    kit = kits.get("sg13g2")
    assert kit.NFET == params["nmos_model"] and kit.MIM == params["cmim_model"]
    assert kit.NFET_MIN == {"w": 0.15, "l": 0.13}
    assert kit.DEVICE_LIMITS["rppd_minW"] == 0.5 and kit.MIM_LIMITS == {"min": 1.14, "max": 75.0}


def test_sg13g2_layers_come_from_the_kits_layer_properties():
    kit = kits.get("sg13g2")
    assert kit.LAYERS["diff"] == (1, 0) and kit.LAYERS["poly"] == (5, 0) and kit.LAYERS["cont"] == (6, 0)
    assert kit.LAYERS["met5"] == (67, 0) and kit.LAYERS["topmetal1"] == (126, 0) and kit.LAYERS["capm"] == (36, 0)
    assert kit.LAYERS["met1_label"] == (8, 25) and kit.LAYERS["met1_pin"] == (8, 2)


def test_a_missing_rule_is_named(tmp_path):
    params = json.loads(TECH.read_text())
    del params["techParams"]["Cnt_f"]
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(params))
    with pytest.raises(kits.KitError, match=r"has no rule Cnt_f"):
        sg13g2.read_rules(path)


def test_a_rule_that_is_no_number_fails(tmp_path):
    params = json.loads(TECH.read_text())
    params["techParams"]["Cnt_a"] = "wide"
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(params))
    with pytest.raises(kits.KitError, match=r"rule Cnt_a = 'wide' is not a number"):
        sg13g2.read_rules(path)


def test_a_missing_or_garbled_technology_file_fails(tmp_path):
    with pytest.raises(kits.KitError, match="can't be read"):
        sg13g2.read_rules(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(kits.KitError, match="not a technology file"):
        sg13g2.read_rules(tmp_path / "bad.json")


def test_a_missing_layer_is_named(tmp_path):
    path = tmp_path / "layers.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source></properties></layer-properties>")
    assert sg13g2.read_layers(path, {"diff": "Activ.drawing"}) == {"diff": (1, 0)}
    with pytest.raises(kits.KitError, match="have no layer GatPoly.drawing"):
        sg13g2.read_layers(path, {"diff": "Activ.drawing", "poly": "GatPoly.drawing"})
    (tmp_path / "bad.lyp").write_text("<layer-properties")
    with pytest.raises(kits.KitError, match="can't be read"):
        sg13g2.read_layers(tmp_path / "bad.lyp")


def test_a_length_with_its_unit():
    assert sg13g2.read_lengths(TECH, ("rppd_minL",)) == {"rppd_minL": 0.5}


def test_without_pdk_root_the_kit_cant_load(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        sg13g2.kit_path(sg13g2.TECH_JSON)
