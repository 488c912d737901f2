import klayout.db as kdb
import pytest

from ustile import kit, route, shapes


@pytest.fixture
def cell():
    layout = shapes.new_layout()
    yield layout.create_cell("route")


def boxes(cell, name):
    region = kdb.Region(cell.begin_shapes_rec(shapes.layer(cell.layout(), name)))
    return sorted((box.left, box.bottom, box.right, box.top) for box in (poly.bbox() for poly in region.each()))


def merged(cell, name):
    return kdb.Region(cell.begin_shapes_rec(shapes.layer(cell.layout(), name))).merged()


PORTS = [shapes.Port("A", "met1", (0, 0, 300, 300)), shapes.Port("B", "met1", (5000, 2000, 5300, 2300)),
         shapes.Port("B", "met2", (5000, 2000, 5300, 2300)), shapes.Port("C", "met1", (0, 0, 145, 145))]


# refusals

def test_missing_port_is_refused_by_name():
    with pytest.raises(route.RouteError, match="no port Q .*A, B, C"):
        route.port(PORTS, "Q")


def test_port_on_two_layers_needs_the_layer():
    with pytest.raises(route.RouteError, match="2 ports named B"):
        route.port(PORTS, "B")
    assert route.port(PORTS, "B", layer="met2").layer == "met2"


def test_missing_port_on_a_layer_is_refused():
    with pytest.raises(route.RouteError, match="no port A on met2"):
        route.port(PORTS, "A", layer="met2")


def test_connect_refuses_a_missing_port(cell):
    with pytest.raises(route.RouteError, match="no port Z"):
        route.connect(cell, PORTS, "A", "Z", "met1", 140)
    assert boxes(cell, "met1") == []


def test_off_grid_point_is_refused(cell):
    with pytest.raises(route.RouteError, match=r"\(1002, 0\) is off the 5 nm grid"):
        route.straight(cell, "met1", (0, 0), (1002, 0), 140)


def test_off_grid_port_centre_is_refused(cell):
    with pytest.raises(route.RouteError, match="centre of port C"):
        route.straight(cell, "met1", route.port(PORTS, "C"), (1000, 72), 140)


def test_diagonal_leg_is_refused(cell):
    with pytest.raises(route.RouteError, match="not along x or y"):
        route.wire(cell, "met2", [(0, 0), (1000, 1000)], 140)


def test_unknown_layer_is_refused(cell):
    with pytest.raises(route.RouteError, match="no wires on 'poly'"):
        route.straight(cell, "poly", (0, 0), (1000, 0), 150)


def test_off_grid_width_is_refused(cell):
    with pytest.raises(route.RouteError, match="off the 5 nm grid"):
        route.straight(cell, "met3", (0, 0), (1000, 0), 302)


def test_one_point_is_no_wire(cell):
    with pytest.raises(route.RouteError, match="at least two points"):
        route.wire(cell, "met1", [(0, 0)], 140)


def test_u_path_needs_its_middle_leg(cell):
    with pytest.raises(route.RouteError, match="middle leg"):
        route.connect(cell, PORTS, "A", "A", "met1", 140, shape="u")


@pytest.mark.parametrize("bottom, top", [("met2", "met1"), ("met1", "met1"), ("poly", "met1"), ("met1", "met5")])
def test_via_stack_refuses_a_wrong_pair(cell, bottom, top):
    with pytest.raises(route.RouteError):
        route.via_stack(cell, (0, 0), bottom, top)


# widths

@pytest.mark.parametrize("layer, rule", [("li", "li.1"), ("met1", "m1.1"), ("met2", "m2.1"),
                                         ("met3", "m3.1"), ("met4", "m4.1")])
def test_least_width_is_drawn_and_5_nm_under_it_refused(cell, layer, rule):
    least = kit.RULES[rule]
    drawn = route.straight(cell, layer, (0, 0), (2000, 0), least)
    assert drawn[0][3] - drawn[0][1] == least
    with pytest.raises(route.RouteError, match=rf"below {least} nm \({rule}\)"):
        route.straight(cell, layer, (0, 1000), (2000, 1000), least - 5)


# path ends

def test_l_path_ends_and_corner(cell):
    route.l_path(cell, "met2", (0, 0), (5000, 3000), 140)
    shape = merged(cell, "met2")
    assert shape.count() == 1
    assert shape.bbox() == kdb.Box(-70, -70, 5070, 3070)
    # squared ends cover both end points and the corner by half the width
    for x, y in [(0, 0), (5000, 0), (5000, 3000)]:
        assert shape.interacting(kdb.Region(kdb.Box(x - 69, y - 69, x + 69, y + 69))).count() == 1
    assert not shape.interacting(kdb.Region(kdb.Box(0, 2000, 10, 2010))).count()


def test_l_path_along_y_first(cell):
    route.l_path(cell, "met1", (0, 0), (5000, 3000), 140, first="y")
    shape = merged(cell, "met1")
    assert shape.interacting(kdb.Region(kdb.Box(-5, 2995, 5, 3005))).count() == 1
    assert not shape.interacting(kdb.Region(kdb.Box(4995, -5, 5005, 5))).count()


def test_u_path_ends_and_middle_leg(cell):
    route.u_path(cell, "met3", (0, 0), (6000, 0), 300, through=-2000)
    shape = merged(cell, "met3")
    assert shape.count() == 1
    assert shape.bbox() == kdb.Box(-150, -2150, 6150, 150)
    assert not shape.interacting(kdb.Region(kdb.Box(3000, -1000, 3010, -990))).count()


def test_u_path_along_x(cell):
    route.u_path(cell, "met2", (0, 0), (0, 4000), 140, through=3000, axis="x")
    assert merged(cell, "met2").bbox() == kdb.Box(-70, -70, 3070, 4070)


def test_connect_joins_port_centres(cell):
    ports = [PORTS[0], shapes.Port("D", "met1", (4000, 3000, 4300, 3300))]
    route.connect(cell, ports, "A", "D", "met1", 140)
    assert merged(cell, "met1").bbox() == kdb.Box(80, 80, 4220, 3220)


def test_moved_ports():
    moved = route.moved(PORTS[:1], 1000, -500)
    assert moved[0].box == (1000, -500, 1300, -200)


# via stack

def enclosure(inner, outer):
    return min(inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3])


def test_via_stack_li_to_met4_against_the_rules(cell):
    pads = route.via_stack(cell, (1000, 1000), "li", "met4")
    assert set(pads) == {"li", "met1", "met2", "met3", "met4"}
    cuts = {"mcon": ("li", "met1", "ct.1", None, "m1.5"),
            "via1": ("met1", "met2", "via.1a", "via.5a", "m2.5"),
            "via2": ("met2", "met3", "via2.1a", "via2.5", "m3.4"),
            "via3": ("met3", "met4", "via3.1", "via3.5", "m4.3")}
    for name, (below, above, size_rule, below_rule, above_rule) in cuts.items():
        drawn = boxes(cell, name)
        assert len(drawn) == 1, name
        cut = drawn[0]
        assert cut[2] - cut[0] == cut[3] - cut[1] == kit.RULES[size_rule], name
        lower, upper = boxes(cell, below), boxes(cell, above)
        assert len(lower) == 1 and len(upper) == 1
        if below_rule:
            assert enclosure(cut, lower[0]) >= kit.RULES[below_rule], name
        else:
            assert enclosure(cut, lower[0]) >= 0, name
        assert enclosure(cut, upper[0]) >= kit.RULES[above_rule], name
    for layer, rule in (("li", "li.6"), ("met1", "m1.6"), ("met2", "m2.6"), ("met3", "m3.6"), ("met4", "m4.4a")):
        pad = boxes(cell, layer)[0]
        assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= kit.RULES[rule], layer
        assert all(value % kit.GRID == 0 for value in pad), layer


def test_via_stack_array_of_cuts(cell):
    route.via_stack(cell, (0, 0), "met1", "met2", columns=3, rows=2)
    cuts = boxes(cell, "via1")
    assert len(cuts) == 6
    pitch = kit.RULES["via.1a"] + kit.RULES["via.2"]
    assert sorted({cut[0] for cut in cuts}) == [cuts[0][0] + k * pitch for k in range(3)]
    pad = boxes(cell, "met1")[0]
    assert all(enclosure(cut, pad) >= kit.RULES["via.5a"] for cut in cuts)


def test_via_stack_off_grid_centre_is_refused(cell):
    with pytest.raises(route.RouteError, match="off the 5 nm grid"):
        route.via_stack(cell, (1001, 0), "met1", "met2")
