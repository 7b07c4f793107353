# ----------------------------------------------------------------------------
# test_reduce.py      Finger merge on small extracted netlists
# ----------------------------------------------------------------------------

import pytest

from caeltone import MeasureError
from caeltone.reduce import main, reduce_netlist

HEAD = "* cell, extracted by Magic\n.subckt cell a b g vdd vss\n"
NFET = "sky130_fd_pr__nfet_01v8"


def fet(name, drain, gate, source, body="vss", model=NFET, w=0.42, l=12,
        ad=0.1, as_=0.2, pd=1.0, ps=2.0):
    return (f"{name} {drain} {gate} {source} {body} {model} "
            f"ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}\n")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words[6:])


# ============================================================================
# Known answers
# ============================================================================

def test_fingers_in_both_orientations_merge_with_sides_averaged_per_finger():
    netlist = (HEAD
               + fet("X0", "a", "g", "vss", ad=0.1, as_=0.3, pd=1.0, ps=3.0)
               + fet("X1", "vss", "g", "a", ad=0.5, as_=0.7, pd=5.0, ps=7.0)
               + "Cw0 a vss 1e-15\n.ends\n")
    text, fingers, dropped, count = reduce_netlist(netlist)
    assert (fingers, dropped, count) == (2, 0, 1)
    (device,) = devices(text)
    assert device[1:5] == ["a", "g", "vss", "vss"]
    values = params(device)
    # drain a: 0.1 from X0 and 0.7 from X1, whose source is a
    assert float(values["ad"]) == pytest.approx(0.4)
    assert float(values["as"]) == pytest.approx(0.4)
    assert float(values["pd"]) == pytest.approx(4.0)
    assert float(values["ps"]) == pytest.approx(4.0)
    assert values["m"] == "2" and values["mult"] == "2"
    assert "Cw0 a vss 1e-15" in text


def test_unequal_sides_keep_their_drain():
    netlist = HEAD + fet("X0", "b", "g", "a", ad=0.9, as_=0.1) + ".ends\n"
    (device,) = devices(reduce_netlist(netlist)[0])
    assert device[1:4] == ["a", "g", "b"]
    assert float(params(device)["ad"]) == pytest.approx(0.1)
    assert float(params(device)["as"]) == pytest.approx(0.9)
    assert "m" not in params(device)


def test_shorted_dummy_dropped_and_half_shorted_kept():
    netlist = (HEAD + fet("X0", "vss", "vss", "vss")
               + fet("X1", "vss", "g", "vss") + ".ends\n")
    text, fingers, dropped, count = reduce_netlist(netlist)
    assert (fingers, dropped, count) == (2, 1, 1)
    assert devices(text)[0][0] == "X1"


def test_other_size_model_or_net_stays_apart():
    netlist = (HEAD + fet("X0", "a", "g", "vss") + fet("X1", "a", "g", "vss", w=0.84)
               + fet("X2", "a", "g", "vss", l=4) + fet("X3", "b", "g", "vss")
               + fet("X4", "a", "g", "vdd", body="vdd", model="sky130_fd_pr__pfet_01v8")
               + ".ends\n")
    assert reduce_netlist(netlist)[3] == 5


def test_devices_stay_inside_the_subcircuit():
    netlist = HEAD + fet("X0", "a", "g", "vss") + fet("X1", "a", "g", "vss") + ".ends\n"
    lines = reduce_netlist(netlist)[0].splitlines()
    assert lines[-1] == ".ends"
    assert lines[-2].startswith("X0 ")


# ============================================================================
# Broken input
# ============================================================================

@pytest.mark.parametrize("netlist, message", [
    (fet("X0", "a", "g", "vss") + ".ends\n", "no .subckt"),
    (HEAD + fet("X0", "a", "g", "vss"), "no .ends"),
    (HEAD + "X0 a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12\n.ends\n", "no ad"),
    (HEAD + "X0 a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=1 as=1 pd=1 ps=1 m=2\n.ends\n",
     "already multiplied"),
    (HEAD + "X0 a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=1 as=1 pd=1 ps=1 junk\n.ends\n",
     "unreadable"),
])
def test_garbled_netlist_fails(netlist, message):
    with pytest.raises(MeasureError, match=message):
        reduce_netlist(netlist)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
