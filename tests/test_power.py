# ============================================================================
# test_power.py  --  metered top level and the block table
# ============================================================================

import pytest

import power

TOP = """.subckt hodrin vdda vssa vddd vssd in out
xbias  vdda vssa pd ib bias
xgm1   vdda vssa in out
+      vcm1 ib pd gm1
xcmp0  vddd vssd ck out q qb comparator
xlad   vssa t0 ladder
.ends hodrin
"""


def test_every_supply_pin_gets_its_own_meter():
    text, meters = power.metered_top(TOP)
    assert meters == [("xbias", "vdda"), ("xgm1", "vdda"), ("xcmp0", "vddd")]
    assert "xgm1   vdda_xgm1 vssa in out" in text
    assert "+      vcm1 ib pd gm1" in text
    assert "vm_xcmp0_vddd vddd vddd_xcmp0 0" in text
    assert "xlad   vssa t0 ladder" in text
    assert text.index("vm_xbias_vdda") < text.index(".ends")


def test_vdda_inside_a_longer_name_is_left_alone():
    text, meters = power.metered_top(".subckt hodrin vdda\nxb vdda_s vdda x bias\n.ends\n")
    assert meters == [("xb", "vdda")]
    assert "xb vdda_s vdda_xb x bias" in text


def test_top_without_supplies_fails():
    with pytest.raises(power.PowerError):
        power.metered_top(".subckt hodrin a b\nxr a b res\n.ends\n")


def test_table_sums_groups_and_refuses_strays():
    sums = power.table({("xcmp0", "vddd"): 0.1, ("xcmp6", "vddd"): 0.2, ("xgm1", "vdda"): 1.5})
    assert sums["flash comparators"] == pytest.approx(0.3)
    assert sums["Gm1"] == pytest.approx(1.5)
    assert sums["Gm2"] == 0.0
    with pytest.raises(power.PowerError):
        power.table({("xnew", "vdda"): 1.0})
