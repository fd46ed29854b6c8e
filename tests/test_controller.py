import re

import pytest

from tb import ctl_check


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return ctl_check.build(tmp_path_factory.mktemp("ctl"))


# TRIM RULES

def test_rules_match_the_model(image):
    # every delta of the integer rule and the preset tap, and every N from 35 to 45 with every delta
    # from 1 to 1023 against pick_icode_ref100
    assert ctl_check.check_rules(image) == []


def test_rule_check_catches_a_wrong_constant(tmp_path):
    # deliberate test bug on a copy: C = 676/64 in place of 677/64
    source = ctl_check.SOURCES[0].read_text()
    planted = re.sub(r"REF100_RULE(\s+)= 677;", r"REF100_RULE\1= 676;", source)
    assert planted != source
    copy = tmp_path / "saiga_ctl.sv"
    copy.write_text(planted)
    misses = ctl_check.check_rules(ctl_check.build(tmp_path, [copy, ctl_check.SOURCES[1]]))
    assert misses and all(miss.startswith("N ") for miss in misses)


# REGISTERS

def test_registers_of_both_modes(image):
    # ndiv refused outside 14 to 18 (40 too) in the integer mode and outside 35 to 45 (34, 46, 16, 14) in the
    # 100 MHz mode, the mode write's default ratio (40 and 16), mode bit 1 refused, irange, version 04
    assert ctl_check.check_registers(image) == []


def test_register_check_catches_a_wrong_default_ratio(tmp_path):
    # deliberate test bug on a copy: the 100 MHz mode's default ratio 45 in place of 40
    source = ctl_check.SOURCES[0].read_text()
    planted = source.replace("REF100_NDIV   = 6'd40", "REF100_NDIV   = 6'd45")
    assert planted != source
    copy = tmp_path / "saiga_ctl.sv"
    copy.write_text(planted)
    misses = ctl_check.check_registers(ctl_check.build(tmp_path, [copy, ctl_check.SOURCES[1]]))
    assert any("default ratio of the 100 MHz mode" in miss for miss in misses)
