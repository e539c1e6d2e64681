from pathlib import Path

import klayout.db as db

GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "sar_slice.gds"
LABEL_TO_METAL = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}
LADDER_TAPS = {f"LAD{k}" for k in range(15)}


def ladder_nets_at_boundary(path):
    """LAD names whose labelled shape on its own metal reaches the top cell's boundary."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    boundary = top.bbox()
    found, reaching = set(), set()
    for (layer, datatype), metal in LABEL_TO_METAL.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*metal))).merged()
        for text in top.shapes(index).each():
            if not text.is_text() or not text.text_string.startswith("LAD"):
                continue
            name = text.text_string
            point = text.text_trans.disp
            net = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            assert not net.is_empty(), f"label {name} touches no shape on its metal"
            found.add(name)
            box = net.bbox()
            if box.left <= boundary.left or box.right >= boundary.right or box.bottom <= boundary.bottom or box.top >= boundary.top:
                reaching.add(name)
    return found, reaching


def test_ladder_pins_stay_inside():
    assert GDS.exists(), f"{GDS} is missing; run make layout"
    found, reaching = ladder_nets_at_boundary(GDS)
    assert found == LADDER_TAPS
    assert not reaching


def test_strap_at_boundary_is_caught(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    met1, met2, met2_label = layout.layer(68, 20), layout.layer(69, 20), layout.layer(69, 5)
    top.shapes(met1).insert(db.Box(0, 0, 20000, 400))
    top.shapes(met1).insert(db.Box(0, 9600, 20000, 10000))
    top.shapes(met2).insert(db.Box(0, 2000, 6000, 2280))
    top.shapes(met2).insert(db.Box(5000, 5000, 9000, 5280))
    top.shapes(met2_label).insert(db.Text("LAD3", db.Trans(3000, 2140)))
    top.shapes(met2_label).insert(db.Text("LAD4", db.Trans(7000, 5140)))
    path = tmp_path / "probe.gds"
    layout.write(str(path))

    found, reaching = ladder_nets_at_boundary(path)
    assert found == {"LAD3", "LAD4"}
    assert reaching == {"LAD3"}
