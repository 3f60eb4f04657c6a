import re
from pathlib import Path

ROOT = Path(__file__).parents[1]
DEVICE = re.compile(r"^(x\w+) \S+ \S+ \S+ \S+ (sg13_hv_[np]mos) (.*)$")


def devices(text):
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, model, sizes = match.groups()
            found[name] = (model, dict(size.split("=") for size in sizes.split()))
    return found


def copy_block(text):
    start = text.index(".subckt sources_copy")
    return text[start:text.index(".ends sources_copy", start)]


def test_source_copies_match_the_amplifier():
    """The wake and enable testbenches read vdss from copies of the first-stage sources, so their
    model and sizes must stay those of the amplifier's own devices."""
    amplifier = devices((ROOT / "spice/rolda_ota.spice").read_text())
    copies = devices(copy_block((ROOT / "benches/sources_copy.spice").read_text()))
    assert set(copies) == {"xsfp", "xsfn", "xscp", "xscn", "xtail", "xlp", "xln"}
    for name, copy in copies.items():
        assert copy == amplifier[name], name
