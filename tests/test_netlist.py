# ----------------------------------------------------------------------------
# test_netlist.py    parallel fingers of an extracted netlist merged
# ----------------------------------------------------------------------------

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import ngspice      # noqa: E402

EXTRACTED = """\
.subckt ring a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.1 ps=0.9 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.6 as=0.5 ps=2.2 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.1 ps=0.9 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=1.35 w=1.35
X4 a b sky130_fd_pr__cap_mim_m3_1 l=1.35 w=1.35
X5 b a sky130_fd_pr__cap_mim_m3_1 l=1.35 w=1.35
C0 a b 1.5e-15
.ends
"""


def devices(text):
    found = {}
    for line in ngspice.subcircuits(text)["ring"]:
        words = line.split()
        if words and words[0][0] == "X":
            found[words[0]] = words
    return found


def junction(text, net, area="ad", other="as"):
    total = 0.0
    for words in devices(text).values():
        if "fet" not in words[5]:
            continue
        values = dict(word.split("=") for word in words[6:])
        count = float(values.get("m", 1))
        total += count * (float(values[area]) * (words[1] == net)
                          + float(values[other]) * (words[3] == net))
    return total


def test_fingers_merge_with_their_totals():
    merged = ngspice.merged(EXTRACTED)
    found = devices(merged)
    assert set(found) == {"X0", "X2", "X3", "X5"}
    assert "m=2" in found["X0"] and "m=2" in found["X3"]
    assert "m=1" in found["X2"]
    for net in ("a", "b"):
        assert junction(merged, net) == junction(EXTRACTED, net)
        assert junction(merged, net, "pd", "ps") == junction(EXTRACTED, net, "pd", "ps")
    assert "C0 a b 1.5e-15" in merged


def test_schematic_instances_stay_as_written():
    schematic = """\
.subckt ring a g vss
XM1 a g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ mult=4 m=4
XM2 a g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ mult=4 m=4
.ends
"""
    found = devices(ngspice.merged(schematic))
    assert set(found) == {"XM1", "XM2"}
    assert found["XM1"][-1] == "m=4"


def settings(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def test_merged_devices_carry_mult_with_m():
    fingers = "\n".join(f"X{k} d g s vss sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.8 l=0.15"
                        for k in range(5))
    text = (".subckt ring d g s vss\n" + fingers
            + "\nX9 d g s vss sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1.6 l=0.15\n.ends\n")
    found = devices(ngspice.merged(text))
    assert set(found) == {"X0", "X9"}
    assert settings(found["X0"])["m"] == "5" and settings(found["X0"])["mult"] == "5"
    assert settings(found["X9"])["m"] == "1" and settings(found["X9"])["mult"] == "1"

    found = devices(ngspice.merged(EXTRACTED))
    for name, count in (("X0", "2"), ("X2", "1"), ("X3", "2"), ("X5", "1")):
        values = settings(found[name])
        assert values["m"] == count and values["mult"] == count, name
