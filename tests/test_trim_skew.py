from pathlib import Path

import pytest

from jerrail.trim.session import HeaderError, skew_header

CASES = Path(__file__).parent / "cases" / "trim"


# skewed headers

@pytest.mark.parametrize("name", ["header_tt.spice", "header_tt_mm.spice"])
@pytest.mark.parametrize("skew", ["sf", "fs"])
def test_skew_rewrites_exactly_three_lines(name, skew):
    typical = (CASES / name).read_text().splitlines()
    skewed = skew_header("\n".join(typical), skew).splitlines()
    changed = [(old, new) for old, new in zip(typical, skewed) if old != new]
    assert len(skewed) == len(typical) and len(changed) == 3
    assert any(new.endswith(f"continuous/parameters_fet_{skew}.spice") for _, new in changed)
    assert any(new.endswith(f"corners/{skew}.spice") for _, new in changed)
    assert any(new.endswith(f"corners/{skew}/specialized_cells.spice") for _, new in changed)
    assert not any("_tt." in new or "/tt" in new for _, new in changed)
    # mismatch switch and seed pass through
    assert [line for line in skewed if "MC_MM_SWITCH" in line or "seed" in line] == \
        [line for line in typical if "MC_MM_SWITCH" in line or "seed" in line]


def test_skew_fails_on_missing_or_repeated_lines():
    typical = (CASES / "header_tt.spice").read_text()
    with pytest.raises(HeaderError, match="corners/tt/"):
        skew_header(typical.replace("corners/tt/", "corners/typical/"), "sf")
    with pytest.raises(HeaderError, match="parameters_fet_tt"):
        skew_header(typical + ".include /x/parameters_fet_tt.spice\n", "fs")
    with pytest.raises(HeaderError, match="include"):
        skew_header(typical.replace(".include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice",
                                    "* corners/tt.spice"), "sf")
    with pytest.raises(HeaderError, match="parameters_fet_tt"):
        skew_header(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n", "sf")
    with pytest.raises(HeaderError, match="nokit"):
        skew_header(typical, "nokit")
