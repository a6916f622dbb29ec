"""The pump's replica amplifier in spice/cp.sp: mirror ratios that keep its output zero at balance."""

import re
from pathlib import Path

import pytest

CELL = Path(__file__).resolve().parents[1] / "spice" / "cp.sp"


def devices(text):
    """Kit MOS devices of a netlist: {name: (drain, gate, source, kind, w/l x m)}."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^(XM\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_(nmos|pmos)\s+([^$]*)", line)
        if not m:
            continue
        name, d, g, s, kind, rest = m.groups()
        p = {k: float(v) for k, v in re.findall(r"\b(w|l|m)=([\d.]+)u?", rest)}
        if "w" not in p or "l" not in p:
            raise ValueError(f"{name}: no w or l")
        out[name] = (d, g, s, kind, p["w"] / p["l"] * p.get("m", 1))
    return out


def amplifier_ratios(text):
    """RA's copy ratios: REP side into NBR, VCP side into the flip, and the flip's own mirror."""
    dev = devices(text)
    need = ["XMRPD1", "XMRPD2", "XMRPM1", "XMRPM2", "XMRND", "XMRNM"]
    missing = [n for n in need if n not in dev]
    if missing:
        raise ValueError(f"replica amplifier incomplete: {', '.join(missing)}")
    for copy, diode in (("XMRPM1", "XMRPD1"), ("XMRPM2", "XMRPD2"), ("XMRNM", "XMRND")):
        if dev[copy][1] != dev[diode][0] or dev[diode][0] != dev[diode][1]:
            raise ValueError(f"{copy} is not a copy of the diode {diode}")
    rep = dev["XMRPM1"][4] / dev["XMRPD1"][4]
    vcp = dev["XMRPM2"][4] / dev["XMRPD2"][4]
    flip = dev["XMRNM"][4] / dev["XMRND"][4]
    return rep, vcp, flip


def test_amplifier_is_balanced_in_the_cell():
    rep, vcp, flip = amplifier_ratios(CELL.read_text())
    assert rep == pytest.approx(vcp, rel=1e-9)
    assert flip == pytest.approx(1, rel=1e-9)
    assert rep == pytest.approx(3, rel=1e-9)


@pytest.mark.parametrize("old,new,which", [
    ("XMRPM1 NBR RPD1 VDD VDD sg13_lv_pmos w=8u l=1u m=3", "XMRPM1 NBR RPD1 VDD VDD sg13_lv_pmos w=8u l=1u m=2", 0),
    ("XMRPM2 RND1 RPD2 VDD VDD sg13_lv_pmos w=8u l=1u m=3", "XMRPM2 RND1 RPD2 VDD VDD sg13_lv_pmos w=4u l=1u m=3", 1),
    ("XMRNM NBR RND1 VSS VSS sg13_lv_nmos w=2u l=1u", "XMRNM NBR RND1 VSS VSS sg13_lv_nmos w=4u l=1u", 2),
])
def test_a_slipped_mirror_unbalances_it(old, new, which):
    text = CELL.read_text()
    assert old in text
    ratios = amplifier_ratios(text.replace(old, new))
    base = amplifier_ratios(text)
    assert ratios[which] != pytest.approx(base[which], rel=0.01)
    assert not (ratios[0] == pytest.approx(ratios[1]) and ratios[2] == pytest.approx(1))


@pytest.mark.parametrize("bad", ["missing", "garbled", "not_a_copy"])
def test_amplifier_ratios_refuse_a_broken_netlist(bad):
    text = CELL.read_text()
    if bad == "missing":
        text = re.sub(r"^XMRND .*$", "", text, flags=re.M)
    elif bad == "garbled":
        text = re.sub(r"^(XMRPD2 RPD2 RPD2 VDD VDD sg13_lv_pmos) w=8u", r"\1 wid=8u", text, flags=re.M)
    else:
        text = re.sub(r"^XMRPM2 RND1 RPD2 ", "XMRPM2 RND1 RPD1 ", text, flags=re.M)
    with pytest.raises(ValueError):
        amplifier_ratios(text)
