"""tools/pump_noise_split.py: every device of the pump's units, bias lines and replica loop is in a group."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import pump_noise_split as split  # noqa: E402

# devices of spice/cp.sp that the split must not leave in "other"
NAMED = re.compile(r"^X(M(PU|NU|BL|PB|RT|RB|MT|MB|NB|I0|PR|NR|RS|R[NP]|K|SU|SD)\w*|RLP)\b", re.I)


def test_device_names():
    assert split.device("n.xcp.xmbld.nsg13_lv_nmos") == "xcp.xmbld"
    assert split.device("n.xb.xrl8.nr1") == "xb.xrl8"


def test_groups():
    assert split.group_of("xcp.xmbld") == "bleed diode NBL"
    assert split.group_of("xcp.xmbl5") == "bleed units"
    assert split.group_of("xcp.xmbli") == "bleed input (5 units on PB)"
    assert split.group_of("xcp.xmnu0") == "sink units"
    assert split.group_of("xcp.xmpu5") == "source units"
    assert split.group_of("xcp.xrlp") == "RA and its VCP low-pass"
    assert split.group_of("xb.xm1") == "bias block (IREF_CP, IB_UGB)"
    assert split.group_of("xcp.xmh1") == "other"


def test_pump_devices_grouped():
    names = [line.split()[0].lower() for line in (ROOT / "spice" / "cp.sp").read_text().splitlines()
             if NAMED.match(line)]
    assert len(names) > 70
    loose = [n for n in names if split.group_of("xcp." + n) == "other"]
    assert not loose, f"devices of the pump in no group: {loose}"
