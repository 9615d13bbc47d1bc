import pytest

from arlo_bank import kits


def test_nokit_is_a_clear_error():
    with pytest.raises(kits.KitError, match=r"unknown kit 'nokit': the kits here are sky130"):
        kits.get("nokit")


def test_sky130_names_its_devices_and_rules():
    kit = kits.get("sky130")
    assert kit.NFET == "sky130_fd_pr__nfet_01v8" and kit.MIM == "sky130_fd_pr__cap_mim_m3_1"
    assert kit.XHIGH_PO_WIDTHS[0.35] == "sky130_fd_pr__res_xhigh_po_0p35"
    # rules the primitives lean on, by the kit's names
    assert kit.rule("capm.2b") == 1.2 and kit.rule("poly.8") == 0.25 and kit.rule("licon.1") == 0.17
    assert kit.GRID == 0.005
