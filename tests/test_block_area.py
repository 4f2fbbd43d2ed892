import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("block_area", ROOT / "doc" / "block_area.py")
block_area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_area)


def test_device_footprints():
    text = (".subckt t vdd vss\n"
            "xm1 a b vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ; two fingers\n"
            "xr1 a b vss rppd w=1u l=10u\n"
            "xc1 a vss cap_cmim w=10u l=10u\n"
            ".ends\n")
    count, area = block_area.block_area(text)
    transistor = (2 * (0.5 + 0.48) + 0.48) * (1.0 + 0.6)
    assert count == 3
    assert area == pytest.approx(transistor + 1.8 * 12.0 + 11.2 * 11.2)


@pytest.mark.parametrize("line", ["xm1 a b vss vss sg13_lv_nmos l=0.5u", "xq1 a b c npn13g2 le=1u", "xm1 a b c"])
def test_a_device_without_a_footprint_fails(line):
    with pytest.raises(block_area.AreaError):
        block_area.block_area(f".subckt t a b c\n{line}\n.ends\n")


def test_instances_join_continuation_lines():
    text = "xa vdd vss a b\n+ c d pfd\nxb vdd vss a b cml2cmos\nxc vdd vss c d cml2cmos\n"
    assert block_area.instances(text) == {"pfd": 1, "cml2cmos": 2}
