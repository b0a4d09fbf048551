# Stick-diagram generator against the cell conventions

import copy
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hiward import conventions as cv
from hiward import library
from hiward.layout import Builder, LayoutError, load_stick

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = library.cells()
DBU = 1000


def um(value):
    return int(round(value * DBU))


def box(x0, y0, x1, y1):
    return db.Region(db.Box(um(x0), um(y0), um(x1), um(y1)))


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    cell, _ = load_stick(request.param, ROOT)
    builder = Builder(cell).build()
    path = tmp_path_factory.mktemp("gds") / f"{request.param}.gds"
    builder.write(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(request.param)

    def region(layer, datatype=0):
        index = layout.find_layer(layer, datatype)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    print(f"checking {request.param} against the conventions")
    return builder, region, top, layout


def test_boundary_is_whole_sites(drawn):
    builder, region, _, _ = drawn
    bbox = region(189, 4).bbox()
    assert (bbox.left, bbox.bottom) == (0, 0)
    assert bbox.height() == um(cv.CELL_HEIGHT)
    assert bbox.width() % um(cv.SITE_WIDTH) == 0


def test_rails_as_conventions(drawn):
    builder, region, _, _ = drawn
    width = builder.width
    metal1 = region(8)
    for (net, y0, y1), (_, s0, s1) in zip(cv.RAILS_WIDE, cv.RAILS_SIDE):
        margin = cv.RAIL_SIDE_MARGIN
        assert (box(margin, y0, width - margin, y1) - metal1).is_empty(), f"{net} wide rail incomplete"
        assert (box(0, s0, width, s1) - metal1).is_empty(), f"{net} side rail incomplete"

        # kit width within the side margin
        for x0, x1 in ((0, margin), (width - margin, width)):
            band = metal1 & box(x0, y0, x1, y1)
            assert (band ^ box(x0, s0, x1, s1)).is_empty(), \
                f"{net} rail is not the kit's width within {margin} um of a side"


def test_wells_and_implants_at_the_sides(drawn):
    builder, region, _, _ = drawn
    width = builder.width
    nwell = region(31)
    overhang = cv.NWELL_SIDE_OVERHANG
    assert nwell.bbox() == box(-overhang, cv.NWELL_BOTTOM, width + overhang, cv.NWELL_TOP).bbox()

    # pSD outside the cell is exactly the kit's edge pieces
    psd = region(14)
    expected = db.Region()
    for y0, y1 in cv.PSD_EDGE:
        expected += box(-cv.PSD_EDGE_OVERHANG, y0, 0, y1) + box(width, y0, width + cv.PSD_EDGE_OVERHANG, y1)
    for y0, y1 in cv.TIE_PSD:
        expected += box(-cv.TIE_PSD_OVERHANG, y0, 0, y1) + box(width, y0, width + cv.TIE_PSD_OVERHANG, y1)
    outside = psd - box(0, -1, width, cv.CELL_HEIGHT + 1)
    assert (outside ^ expected.merged()).is_empty()


def test_tie_contacts_on_grid(drawn):
    builder, region, _, _ = drawn
    contacts = region(6)
    count = 0
    for _, _, y0, y1 in cv.TIES:
        strip = box(0, y0, builder.width, y1)
        for shape in (contacts & strip).each():
            centre = shape.bbox().center()
            k = (centre.x / DBU - cv.TIE_CONTACT_OFFSET) / cv.TIE_CONTACT_PITCH
            assert abs(k - round(k)) < 1e-6, f"tie contact at x = {centre.x / DBU} is off the grid"
            count += 1
    assert count >= 2 * len(cv.TIES)


def test_pins_on_grid_and_metal2_clear_of_rails(drawn):
    builder, region, top, layout = drawn
    labels = layout.find_layer(8, 25)
    signals = [shape.text for shape in top.each_shape(labels) if shape.text.string not in ("VDD", "VSS")]
    assert signals
    for text in signals:
        x, y = text.x / DBU / cv.PIN_PITCH_X, text.y / DBU / cv.PIN_PITCH_Y
        assert abs(x - round(x)) < 1e-6 and abs(y - round(y)) < 1e-6, f"pin {text.string} off the grid"
    metal2 = region(10)
    bands = db.Region()
    for y0, y1 in cv.METAL2_BANDS:
        bands += box(-1, y0, builder.width + 1, y1)
    assert (metal2 - bands).is_empty()


def test_designed_values_meet_the_rules(drawn):
    from hiward.layout import designed_values, misses
    from hiward.rules import load_rules
    values = designed_values(drawn[0])
    print(f"designed values: {values}")
    closed, contacts = values["HW.RING"]
    assert closed and contacts >= 2
    assert misses(values, load_rules(ROOT / "rules" / "hardening.toml")) == []


@pytest.mark.parametrize("name, inside, outside", [
    ("HW.TAP", 2.0, 2.001), ("HW.CNT", 2, 1), ("HW.RAIL", 0.60, 0.599), ("HW.STACK", 3, 4),
    ("HW.RING", (True, 2), (True, 1)), ("HW.RING", (True, 2), (False, 4)),
])
def test_designed_value_just_past_its_limit_misses(name, inside, outside):
    from hiward.layout import misses
    from hiward.rules import load_rules
    rules = load_rules(ROOT / "rules" / "hardening.toml")
    assert misses({name: inside}, rules) == []
    assert misses({name: outside}, rules) == [name]


# refused stick diagrams, each just past its limit
def voter():
    cell, _ = load_stick("hiward_maj3_1", ROOT)
    return copy.deepcopy(cell)


def test_pin_just_off_the_grid_is_refused():
    cell = voter()
    x, y = cell.pins["X"]
    cell.pins["X"] = (x + 0.005, y)
    with pytest.raises(LayoutError, match="off the pin grid"):
        Builder(cell).build()


def test_pin_on_the_grid_is_drawn():
    cell = voter()
    Builder(cell).build()


def test_tie_contact_just_off_its_grid_is_refused():
    cell = voter()
    cell.tie_contacts = {0: [cv.TIE_CONTACT_OFFSET + cv.TIE_CONTACT_PITCH + 0.005]}
    with pytest.raises(LayoutError, match="off the grid"):
        Builder(cell).build()


def test_device_with_one_contact_is_refused():
    # an NMOS end region 5 nm short of two contact columns
    cell = voter()
    strip = cell.strips[0]
    assert strip.kind == "nmos" and strip.end == pytest.approx(0.68)
    strip.end = 0.675
    with pytest.raises(LayoutError, match="holds 1 contact"):
        Builder(cell).build()


def test_strip_ends_may_differ():
    from hiward.layout import Strip, strip_spans
    strip = Strip("pmos", 0.72, 0.13, [1.44, 2.40], ["VDD", "A", "p", "B", "Y"], (0.36, 0.48))
    spans = strip_spans(strip)
    print(f"spans with ends (0.36, 0.48): {spans}")
    assert spans[0] == pytest.approx((1.015, 1.375))
    assert spans[-1] == pytest.approx((2.465, 2.945))

    # a single end serves both sides, as before
    strip.end = 0.41
    assert strip_spans(strip)[0] == pytest.approx((0.965, 1.375))
    assert strip_spans(strip)[-1] == pytest.approx((2.465, 2.875))


@pytest.mark.parametrize("end, x", [((0.68, 0.675), 4.865), ((0.675, 0.68), 0.70)])
def test_one_end_short_of_two_contacts_is_refused(end, x):
    cell = voter()
    strip = cell.strips[0]
    strip.end = end
    with pytest.raises(LayoutError, match=f"at x = {x:.3f} holds 1 contact"):
        Builder(cell).build()


def test_metal2_in_a_rail_band_is_refused():
    from hiward.layout import hline
    cell = voter()
    cell.metal2.append(hline("A", cv.METAL2_BANDS[0][1] - 0.095, 2.2, 2.6))
    with pytest.raises(LayoutError, match="enters a rail band"):
        Builder(cell).build()


def test_metal1_just_inside_a_rail_band_is_refused():
    cell = voter()
    column = next(box for box in cell.metal1 if box.net == "C" and box.y1 == pytest.approx(3.30))
    column.y1 = 3.305
    with pytest.raises(LayoutError, match="Metal1 of net C .* enters a rail band"):
        Builder(cell).build()


# crossings of the middle rail, each just past its limit
def test_crossing_just_within_gat_d_of_a_ring_is_refused():
    # The lower pad's right edge, 0.15 um from the crossing's centre, keeps Gat.d from the N+ ring at 0.505 um.
    cell = voter()
    cell.crossings[0].x = 0.285
    cell.tie_gaps = [(0.0, 0.42)]
    Builder(cell).build()
    cell.crossings[0].x = 0.29
    cell.tie_gaps = [(0.0, 0.43)]
    with pytest.raises(LayoutError, match=r"stick.py: crossing of Y at x = 0.29 comes within Gat.d of Activ "
                                          r"from \(0.505, 1.990\)"):
        Builder(cell).build()


def test_crossing_through_a_device_strip_is_refused():
    cell = voter()
    cell.crossings[0].x = 3.0
    cell.tie_gaps = [(2.8, 3.2)]
    with pytest.raises(LayoutError, match="crossing of Y at x = 3.0 comes within Gat.d of Activ"):
        Builder(cell).build()


def test_crossing_without_a_gap_in_the_tie_strip_is_refused():
    cell = voter()
    assert cell.tie_gaps == [(0.0, 0.375)]
    cell.tie_gaps = [(0.0, 0.37)]
    with pytest.raises(LayoutError, match="stick.py: crossing of Y at x = 0.24 has no gap in the tie strip"):
        Builder(cell).build()


def test_tie_contact_listed_in_a_gap_is_refused():
    cell = voter()
    cell.tie_contacts = {1: [cv.TIE_CONTACT_OFFSET + k * cv.TIE_CONTACT_PITCH for k in range(13)]}
    with pytest.raises(LayoutError, match="tie contact at x = 0.24 leaves no gap in the tie strip"):
        Builder(cell).build()
    cell.tie_contacts = {1: [cv.TIE_CONTACT_OFFSET + k * cv.TIE_CONTACT_PITCH for k in range(1, 13)]}
    Builder(cell).build()


def test_tie_gap_past_hw_tap_misses_its_designed_value():
    # A gap to 2.49 um keeps the contact at 2.64 um, 1.95 um from the lower-left PMOS corner; to 2.495 um it
    # drops it, and the nearest contact, at 3.12 um, is 2.36 um away. Either gap opens the N+ rings.
    from hiward.layout import designed_values, misses
    from hiward.rules import load_rules
    rules = load_rules(ROOT / "rules" / "hardening.toml")
    cell = voter()
    cell.tie_gaps = [(0.0, 2.49)]
    values = designed_values(Builder(cell).build())
    print(f"gap to 2.49 um: HW.TAP {values['HW.TAP']:.3f} um, HW.RING {values['HW.RING']}")
    assert values["HW.TAP"] == pytest.approx(1.949, abs=0.002)
    assert misses(values, rules) == ["HW.RING"]
    cell.tie_gaps = [(0.0, 2.495)]
    values = designed_values(Builder(cell).build())
    print(f"gap to 2.495 um: HW.TAP {values['HW.TAP']:.3f} um, HW.RING {values['HW.RING']}")
    assert values["HW.TAP"] == pytest.approx(2.358, abs=0.002)
    assert misses(values, rules) == ["HW.TAP", "HW.RING"]


def test_tie_gap_past_hw_tap_stops_the_command(tmp_path):
    shutil.copytree(ROOT / "rules", tmp_path / "rules")
    folder = tmp_path / "cells" / "hiward_maj3_1"
    folder.mkdir(parents=True)
    stick = (ROOT / "cells" / "hiward_maj3_1" / "stick.py").read_text()
    assert stick.count("tie_gaps=[(0.0, 0.375)]") == 1
    (folder / "stick.py").write_text(stick.replace("tie_gaps=[(0.0, 0.375)]", "tie_gaps=[(0.0, 2.495)]"))
    result = subprocess.run([sys.executable, "-m", "hiward.layout", "hiward_maj3_1", "--out", "out.gds"],
                            cwd=tmp_path, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "misses HW.TAP, HW.RING by construction" in result.stderr
    assert not (tmp_path / "out.gds").exists()


# designed values against the deck and the views
def test_designed_values_equal_the_deck_on_the_built_cell():
    from hiward.layout import designed_values
    gds = library.view("layout", "hiward_maj3_1")
    report = ROOT / "build" / "harden" / "hiward_maj3_1.json"
    assert report.is_file(), f"{report.relative_to(ROOT)} is missing: run make harden"
    devices = json.loads(report.read_text())["devices"]
    cell, _ = load_stick("hiward_maj3_1", ROOT)
    values = designed_values(Builder(cell).build())
    deck = {
        "HW.TAP": max(d["tap"]["value"] for d in devices),
        "HW.CNT": min(d["cnt"]["value"] for d in devices if d["cnt"]["value"] is not None),
        "HW.RAIL": min(d["rail"]["value"] for d in devices),
        "HW.RING": (all(d["ring"]["closed"] for d in devices), min(d["ring"]["contacts"] for d in devices)),
    }
    print(f"designed {values}, deck on {gds.relative_to(ROOT)} {deck}")
    assert values["HW.TAP"] == pytest.approx(deck["HW.TAP"], abs=0.005)
    assert values["HW.CNT"] == deck["HW.CNT"]
    assert values["HW.RAIL"] == pytest.approx(deck["HW.RAIL"], abs=0.001)
    assert values["HW.RING"] == deck["HW.RING"]


def test_area_equals_the_lef_and_the_gds(drawn):
    builder, region, _, _ = drawn
    lef = (ROOT / "lef" / "hiward.lef").read_text()
    name = builder.cell.name
    macro = lef[lef.index(f"MACRO {name}"):lef.index(f"END {name}")]
    width, height = (float(v) for v in macro.split("SIZE", 1)[1].split(";", 1)[0].split(" BY "))
    bbox = region(189, 4).bbox()
    print(f"{name}: LEF {width} x {height} um, GDS {bbox.width() / DBU} x {bbox.height() / DBU} um")
    assert (um(width), um(height)) == (bbox.width(), bbox.height())
    assert (width, height) == (pytest.approx(builder.width), pytest.approx(builder.height))

    # the datasheet's area row
    sheet = (ROOT / "doc" / "datasheets" / f"{name}.md").read_text()
    area = sheet[sheet.index("## Area"):].split("\n")[4]
    print(f"datasheet area row: {area}")
    assert area == f"| {width:.2f} | {height:.2f} | {width * height:.2f} |"


# bad stick diagrams stop the command with the file's name
@pytest.mark.parametrize("case", ["missing", "garbled", "no_cell"])
def test_bad_stick_names_the_file(case, tmp_path):
    folder = tmp_path / "cells" / "hiward_broken_1"
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "rules", tmp_path / "rules")
    if case != "missing":
        shutil.copy(CASES / f"stick_{case}.py", folder / "stick.py")
    result = subprocess.run([sys.executable, "-m", "hiward.layout", "hiward_broken_1", "--out", "out.gds"],
                            cwd=tmp_path, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "cells/hiward_broken_1/stick.py" in result.stderr
    assert not (tmp_path / "out.gds").exists()


# cells built from slices
SLICES = CASES / "layout_slices_stick.py"


def sliced():
    cell, _ = load_stick("layout_slices", path=SLICES)
    return cell


def copies(width, pitch, nets=("VSS", "in", "b"), end=0.68, sites=None):
    """Place two copies of a one-NMOS slice at 0 and pitch, and without sites a spacer slice to the cell edge."""
    from hiward.layout import Cell, Place, Slice, Strip
    shape = Slice("one", width, [Strip("nmos", 0.44, 0.13, [1.68], list(nets), end)])
    places = [Place(shape, 0.0, "0"), Place(shape, pitch, "1")]
    if sites is None:
        sites = math.floor((pitch + width) / cv.SITE_WIDTH) + 2
        places.append(Place(Slice("spacer", cv.SITE_WIDTH, []), (sites - 1) * cv.SITE_WIDTH))
    return Cell("copies", sites, slices=places, source="copies_stick.py")


def test_copies_take_the_suffix_and_shared_nets_keep_their_name():
    from hiward.layout import Place, copy_net
    cell = sliced()
    pair = cell.slices[0].slice
    assert pair.shared == ["D"]
    place = Place(pair, 0.0, "2")
    assert [copy_net(net, place) for net in ("ma", "sb", "D", "VDD", "VSS")] == ["ma2", "sb2", "D", "VDD", "VSS"]

    builder = Builder(cell).build()
    nets = {net for d in builder.devices for net in (d.gate, d.source, d.drain)}
    print(f"device nets: {sorted(nets)}")
    assert {"ma0", "ma1", "ma2", "sb0", "sb1", "sb2", "D", "Y", "Q", "VDD", "VSS"} <= nets
    assert not nets & {"ma", "sb", "D0", "D1", "D2"}

    # each copy drives its own voter inputs, and its gates sit in its own slice
    for part in builder.parts[:3]:
        suffix = part.place.suffix
        inside = [d for d in builder.devices if part.x0 <= d.x0 and d.x1 <= part.x1]
        assert {d.gate for d in inside} == {"D", f"ma{suffix}"}
        assert {d.source for d in inside} | {d.drain for d in inside} == {f"ma{suffix}", f"sb{suffix}", "VDD", "VSS"}


def test_slices_have_their_own_islands_rings_and_tie_pieces(tmp_path):
    from hiward.layout import NTIE_RING_X, RULE, designed_values, misses
    from hiward.rules import load_rules
    builder = Builder(sliced()).build()
    path = tmp_path / "layout_slices.gds"
    builder.write(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("layout_slices")
    nwell = db.Region(top.begin_shapes_rec(layout.find_layer(31, 0))).merged()
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).merged()
    print(f"NWell islands: {[(p.bbox().left / DBU, p.bbox().right / DBU) for p in nwell.each()]}")
    assert nwell.count() == 4
    assert nwell.space_check(um(RULE["NW.b"])).is_empty(), "NWell islands closer than NW.b"

    # the NWell tie strip stops NW.e inside each island, flush with the slice's N+ ring column
    _, _, y0, y1 = cv.TIES[1]
    for left, right in zip(builder.parts, builder.parts[1:]):
        cut = box(left.x1 - NTIE_RING_X[0], y0, right.x0 + NTIE_RING_X[0], y1)
        assert (activ & cut).is_empty(), f"tie strip runs on between x = {left.x1} and {right.x0}"
    assert len([r for r in builder.rings if r[0] == "pmos"]) == 8

    values = designed_values(builder)
    print(f"designed values: {values}")
    assert values["HW.RING"] == (True, 4)
    assert values["HW.SEP"] == pytest.approx(2.594, abs=0.001)
    assert misses(values, load_rules(ROOT / "rules" / "hardening.toml")) == []


def test_least_pitch_comes_from_the_rules():
    from hiward.layout import least_gap, least_pitch
    cell = sliced()
    gap, rule = least_gap()
    print(f"least gap {gap} um set by {rule}")
    assert (gap, rule) == (pytest.approx(0.09), "NW.b")
    assert least_pitch(cell.slices[0].slice) == (pytest.approx(3.36), "HW.SEP")
    assert least_pitch(cell.slices[3].slice) == (pytest.approx(6.72), "NW.b")


def test_copy_just_over_another_is_refused():
    with pytest.raises(LayoutError, match=r"copies_stick.py: copy 1 of slice one from x = 3.355 to 6.715 lies over "
                                          r"copy 0 of slice one from x = 0.000 to 3.360"):
        Builder(copies(3.36, 3.355, sites=14)).build()
    with pytest.raises(LayoutError, match=r"NWell islands of copy 0 of slice one and copy 1 of slice one are 0.530"):
        Builder(copies(3.36, 3.36, sites=14)).build()


def test_copy_off_the_tie_contact_pitch_is_refused():
    with pytest.raises(LayoutError, match="copy 1 of slice one at x = 3.845 is not a whole 0.48 um tie-contact pitch"):
        Builder(copies(3.36, 3.845)).build()


def test_islands_just_under_nw_b_are_refused():
    with pytest.raises(LayoutError, match=r"copies_stick.py: NWell islands of copy 0 of slice one and copy 1 of "
                                          r"slice one are 0.615 um apart, under NW.b 0.62 um"):
        Builder(copies(3.755, 3.84)).build()
    builder = Builder(copies(3.75, 3.84)).build()
    print(f"islands {builder.islands()}")

    # the voter of the case sits 0.62 um of NWell from copy 2; 5 nm closer is refused
    Builder(sliced()).build()
    cell = sliced()
    voter = cell.slices[3]
    voter.x, voter.slice.width = 9.685, 6.635
    with pytest.raises(LayoutError, match=r"layout_slices_stick.py: NWell islands of copy 2 of slice pair and slice "
                                          r"voter are 0.615 um apart"):
        Builder(cell).build()


def test_junctions_just_under_hw_sep_are_refused():
    with pytest.raises(LayoutError, match=r"copies_stick.py: junctions of b0 and a1 in different copies are "
                                          r"2.490 um apart, under HW.SEP 2.5 um"):
        Builder(copies(3.36, 4.32, nets=("a", "in", "b"), end=0.85, sites=16)).build()
    from hiward.layout import designed_values
    builder = Builder(copies(3.36, 4.32, nets=("a", "in", "b"), end=0.84, sites=16)).build()
    assert designed_values(builder)["HW.SEP"] == pytest.approx(2.51)


@pytest.mark.parametrize("longer, refused", [(0.195, False), (0.205, True)])
def test_route_past_the_match_tolerance_is_refused(longer, refused):
    from hiward.layout import route_lengths
    cell = sliced()
    route = next(b for b in cell.metal2 if b.net == "sb0")
    route.x1 += longer
    if refused:
        with pytest.raises(LayoutError, match=r"layout_slices_stick.py: route of sb0 to the voter is 14.040 um "
                                              r"against sb1 13.835, sb2 13.835 um, more than ROUTE_MATCH_TOLERANCE"):
            Builder(cell).build()
        return
    routes = route_lengths(Builder(cell).build())["pair"]
    print(f"routes {routes}")
    assert routes["sb0"] - routes["sb1"] == pytest.approx(longer)


def test_sliced_stick_prints_its_slice_values(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hiward.layout", "layout_slices", "--stick", str(SLICES),
                             "--out", str(tmp_path / "out.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "  HW.SEP        2.594   limit min 2.5" in lines
    assert "  NW.b          0.620   limit min 0.62, NWell space between slices" in lines
    assert "  slice pair: 3 copies, pitch 3.36 um, least pitch 3.36 um set by HW.SEP" in lines
    assert "  routes of slice pair to the voter: sb0 13.835, sb1 13.835, sb2 13.835 um, tolerance 0.2 um" in lines
