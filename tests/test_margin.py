"""benches/margin.py: the least saturation margin from ngspice's `show` tables."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import margin  # noqa: E402


def table(devices):
    """A PSP table as ngspice prints it: devices = [(name, vds, vdss, ids)]."""
    rows = [" PSP103VA: A simulator independent device loaded with OSDI",
            "     device " + " ".join(d[0] for d in devices),
            "      model " + " ".join("x:sg13g2_lv_nmos" for _ in devices),
            "        vds " + " ".join(str(d[1]) for d in devices),
            "       vdss " + " ".join(str(d[2]) for d in devices),
            "        ids " + " ".join(str(d[3]) for d in devices)]
    return "\n".join(rows)


def log(*blocks):
    return "\n".join(f"margin: {name}\n{body}\nmargin: end" for name, body in blocks)


def test_least_margin_in_mv():
    text = log(("margin_mv", table([("n.xdut.xm1", 0.4, 0.1, 1e-4), ("n.xdut.xm2", 0.3, 0.2, 1e-4)])))
    assert margin.margins(text) == pytest.approx({"margin_mv": 100.0})


@pytest.mark.parametrize("order", [0, 1])
def test_least_of_unequal_values_in_both_orders(order):
    devs = [("n.xdut.xa", 0.25, 0.2, 1e-4), ("n.xdut.xb", 0.6, 0.1, 1e-4)]
    if order:
        devs.reverse()
    text = log(("m", table(devs)))
    assert margin.margins(text)["m"] == pytest.approx(50.0)


def test_least_over_several_tables():
    text = log(("m", table([("n.xdut.xa", 0.5, 0.1, 1e-4)]) + "\n" + table([("n.xdut.xb", 0.2, 0.15, 1e-4)])))
    assert margin.margins(text)["m"] == pytest.approx(50.0)


def test_pmos_signs_count_as_magnitudes():
    text = log(("m", table([("n.xdut.xp", -0.4, -0.3, -1e-4)])))
    assert margin.margins(text)["m"] == pytest.approx(100.0)


def test_negative_margin_is_reported():
    text = log(("m", table([("n.xdut.xa", 0.05, 0.1, 1e-4)])))
    assert margin.margins(text)["m"] == pytest.approx(-50.0)


# A device carrying just over 1 nA counts; one under it is off and left out.
@pytest.mark.parametrize("ids, expected", [(1.01e-9, -100.0), (0.99e-9, 100.0)])
def test_off_device_limit(ids, expected):
    text = log(("m", table([("n.xdut.xoff", 0.0, 0.1, ids), ("n.xdut.xon", 0.3, 0.2, 1e-4)])))
    assert margin.margins(text)["m"] == pytest.approx(expected)


def test_bench_devices_are_left_out():
    text = log(("m", table([("n.xref.xa", 0.0, 0.1, 1e-4), ("n.xdut.xb", 0.3, 0.2, 1e-4)])))
    assert margin.margins(text)["m"] == pytest.approx(100.0)


def test_two_blocks_give_two_figures():
    text = log(("a", table([("n.xdut.x1", 0.3, 0.2, 1e-4)])), ("b", table([("n.xdut.x1", 0.5, 0.2, 1e-4)])))
    assert margin.margins(text) == pytest.approx({"a": 100.0, "b": 300.0})


@pytest.mark.parametrize("text, message", [
    ("", "no 'margin: NAME' block"),
    ("margin: m\n" + table([("n.xdut.x1", 0.3, 0.2, 1e-4)]), "has no 'margin: end'"),
    ("margin: end", "with no block open"),
    ("margin: a\nmargin: b\nmargin: end", "opens inside block"),
    (log(("m", table([("n.xref.x1", 0.3, 0.2, 1e-4)]))), "no conducting device"),
    (log(("m", table([("n.xdut.x1", 0.3, 0.2, 1e-4)]).replace("       vdss", "       vdsx"))), "lacks one of"),
    (log(("m", table([("n.xdut.x1", 0.3, 0.2, 1e-4)]).replace(" 0.2 ", " 0.2 0.1 ").replace("vdss 0.2", "vdss 0.2 0.1"))), "unequal length"),
    (log(("m", table([("n.xdut.x1", 0.3, 0.2, 1e-4)]).replace("vds 0.3", "vds ?????????"))), "could not convert"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(ValueError, match=message):
        margin.margins(text)
