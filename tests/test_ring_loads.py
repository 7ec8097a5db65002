import pytest

from ring_loads import default_junctions, junctions_by_net, read_netlist, ring_figures, wiring_by_net

SMALL = """* two nets and a rail
.subckt stage vdd vss in out ret
Cw0 in out 1f
Cw1 out vss 2.5e-15
Cw2 in vss 0.5f
Cw3 ret vss 1e-15
X0 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
.ends stage
"""


def test_sums_each_capacitor_on_both_of_its_nets():
    ports, caps, devices = read_netlist(SMALL)
    assert ports == ["vdd", "vss", "in", "out", "ret"]
    total, parts = wiring_by_net(caps)
    assert total["out"] == pytest.approx(3.5e-15)
    assert total["in"] == pytest.approx(1.5e-15)
    assert total["vss"] == pytest.approx(4.0e-15)
    assert parts["out"]["in"] == pytest.approx(1e-15)
    figures = ring_figures(total)
    # a ring node is one stage's out and the next stage's in; out_buf adds five crossings of ret
    assert figures["ring_node_fF"] == pytest.approx(5.0)
    assert figures["out_buf_fF"] == pytest.approx(10.0)


def test_reads_junctions_and_the_model_defaults():
    _, _, devices = read_netlist(SMALL)
    drawn = junctions_by_net(devices)
    assert drawn[("out", "sg13_lv_nmos")] == pytest.approx([0.5, 3.0])
    # one finger: as = ad = w * z1, ps = pd = 2 (w + z1)
    assert default_junctions(1.0, 1) == pytest.approx((0.34, 0.34, 2.68, 2.68))
    # eight fingers of 7 um, as the kit's subcircuit computes them
    assert default_junctions(56.0, 8) == pytest.approx((12.74, 10.64, 73.64, 59.04))


@pytest.mark.parametrize("text", [
    SMALL.replace("Cw1 out vss 2.5e-15", "Cw1 out vss"),            # a value lost
    SMALL.replace("2.5e-15", "2.5q"),                               # not a number
    SMALL.replace(".ends stage\n", ""),                             # cut short
    SMALL.replace("Cw3 ret vss 1e-15", "R0 ret vss 10"),            # an element it cannot account for
    SMALL.replace("X0 out in vss vss", "X0 out in vss"),            # a device with a net lost
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        _, caps, _ = read_netlist(text)
