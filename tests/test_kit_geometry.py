"""The [kit] table against the kit's own cells."""
import re

import klayout.db as db
import pytest

from ubod import kit, rules

from table_edits import edited_table, shifted_table

GRID = 0.005
CELL = "sg13g2_inv_1"


@pytest.fixture(scope="session")
def kit_layout():
    return kit.read_gds()


@pytest.fixture(scope="session")
def site():
    return kit.read_site()


@pytest.fixture
def table():
    return rules.load()


def redraw(layout, layer, change):
    """Redraw one layer of inv_1 as CHANGE makes it from the layer's region."""
    shapes = layout.cell(CELL).shapes(layout.find_layer(*layer))
    region = change(db.Region(shapes))
    shapes.clear()
    shapes.insert(region)


def problems_of(figures):
    return {figure.name: figure.problem for figure in figures if figure.problem}


# real kit

def test_table_matches_kit(table, kit_layout, site):
    assert kit.compare(table, kit_layout, site) == []


def test_every_figure_is_measured(table, kit_layout, site):
    figures = kit.measure(table, kit_layout, site)
    assert [figure.name for figure in figures] == list(kit.FIGURES)
    assert all(figure.measured is not None for figure in figures)


# table values

@pytest.mark.parametrize("step", [GRID, -GRID, 0.001, -0.001])
def test_rail_width_off_fails(tmp_path, kit_layout, site, step):
    edited = rules.load(shifted_table(tmp_path, "rail_width", step))
    problems = kit.compare(edited, kit_layout, site)
    assert len(problems) == 1 and problems[0].startswith("rail_width: measured 0.44")


def test_rail_width_inside_tolerance_passes(tmp_path, kit_layout, site):
    edited = rules.load(shifted_table(tmp_path, "rail_width", 0.0004))
    assert kit.compare(edited, kit_layout, site) == []


@pytest.mark.parametrize("name", ["tap_contact_y", "psd_overhang", "site_width"])
def test_other_figures_one_grid_step_off_fail(tmp_path, kit_layout, site, name):
    edited = rules.load(shifted_table(tmp_path, name, GRID))
    problems = kit.compare(edited, kit_layout, site)
    assert len(problems) == 1 and problems[0].startswith(f"{name}: measured")


# table cells, layers and names

def test_cell_missing_from_kit_fails(tmp_path, kit_layout, site):
    path = edited_table(tmp_path, "rail_width", f'cell = "{CELL}"', 'cell = "sg13g2_nocell_1"')
    problems = kit.compare(rules.load(path), kit_layout, site)
    assert problems == ["rail_width: the kit GDS has no cell 'sg13g2_nocell_1'"]


def test_layer_missing_from_kit_fails(tmp_path, kit_layout, site):
    text = rules.TABLE.read_text().replace('"Metal1 8/0"', '"Metal1 88/0"')
    text = text.replace("Metal1     = [8, 0]", "Metal1     = [88, 0]")
    path = tmp_path / "rules.toml"
    path.write_text(text)
    problems = kit.compare(rules.load(path), kit_layout, site)
    assert problems == [f"{name}: the kit GDS has no layer 88/0" for name in ("rail_width", "rail_center")]


def test_layer_without_shapes_in_the_cell_fails(tmp_path, kit_layout, site):
    path = edited_table(tmp_path, "rail_width", '"Metal1 8/0"', '"Metal2 10/0"')
    problems = kit.compare(rules.load(path), kit_layout, site)
    assert problems == [f"rail_width: {CELL} has no shapes on 10/0"]


@pytest.mark.parametrize("spec", ["Metal1 8/2", "Metal9 8/0", "Metal1", "Metal1 8-0"])
def test_layer_not_as_in_the_layer_table_fails(tmp_path, kit_layout, site, spec):
    path = edited_table(tmp_path, "rail_width", '"Metal1 8/0"', f'"{spec}"')
    problems = kit.compare(rules.load(path), kit_layout, site)
    assert len(problems) == 1 and problems[0].startswith("rail_width: layer")


def test_figure_without_a_measurement_fails(tmp_path, kit_layout, site):
    path = edited_table(tmp_path, "rail_width", r"^rail_width", "rail_breadth")
    problems = kit.compare(rules.load(path), kit_layout, site)
    assert problems == ["rail_breadth: no measurement is defined for this figure"]


def test_empty_kit_table_raises(table, kit_layout, site):
    with pytest.raises(kit.KitError, match="no \\[kit\\] entries"):
        kit.compare(rules.Rules(table.rules, {}, table.layers), kit_layout, site)


# kit files

def test_missing_gds_raises(tmp_path, table, site):
    with pytest.raises(kit.KitError, match="not found"):
        kit.compare(table, tmp_path / "sg13g2_stdcell.gds", site)


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c"])
def test_garbled_gds_raises(tmp_path, table, site, content):
    path = tmp_path / "sg13g2_stdcell.gds"
    path.write_bytes(content)
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.compare(table, path, site)


def test_missing_lef_raises(tmp_path, table, kit_layout):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.compare(table, kit_layout, tmp_path / "sg13g2_stdcell.lef")


def test_lef_without_core_site_raises(tmp_path, table, kit_layout):
    path = tmp_path / "sg13g2_stdcell.lef"
    path.write_text(re.sub(r"SITE\s+CoreSite", "SITE OtherSite", kit.kit_file(kit.KIT_LEF).read_text()))
    with pytest.raises(kit.KitError, match="no SIZE for SITE CoreSite"):
        kit.compare(table, kit_layout, path)


@pytest.mark.parametrize("size, name", [("0.96 BY 3.78", "site_width"), ("0.48 BY 3.92", "row_height")])
def test_lef_site_disagreeing_with_the_cells_fails(tmp_path, table, kit_layout, size, name):
    path = tmp_path / "sg13g2_stdcell.lef"
    text = kit.kit_file(kit.KIT_LEF).read_text()
    path.write_text(re.sub(r"SIZE\s+0\.48 BY 3\.78", f"SIZE {size}", text, count=1))
    problems = kit.compare(table, kit_layout, path)
    assert len(problems) == 1 and problems[0].startswith(f"{name}: the LEF CoreSite")


# altered kit cells

@pytest.mark.parametrize("side", [-250, 1680])
def test_uneven_nwell_overhang_fails(table, kit_layout, site, side):
    layout = kit_layout.dup()
    redraw(layout, (31, 0), lambda nwell: nwell + db.Region(db.Box(side, 1750, side + 10, 4170)))
    problems = problems_of(kit.measure(table, layout, site))
    assert list(problems) == ["nwell_overhang"]
    assert "overhangs by 0.25" in problems["nwell_overhang"]


@pytest.mark.parametrize("shift", [5, -5])
def test_uneven_tap_contact_pitch_fails(table, kit_layout, site, shift):
    layout = kit_layout.dup()
    middle = db.Box(640, -80, 800, 80)
    redraw(layout, (6, 0), lambda cont: cont - db.Region(middle) + db.Region(middle.moved(shift, 0)))
    problems = problems_of(kit.measure(table, layout, site))
    assert list(problems) == ["tap_contact_pitch"]
    assert "the VSS tap contacts are spaced" in problems["tap_contact_pitch"]


@pytest.mark.parametrize("strip", [db.Box(0, 4000, 1440, 4005), db.Box(0, 3560, 1440, 3565)])
def test_vdd_rail_unlike_vss_rail_fails(table, kit_layout, site, strip):
    layout = kit_layout.dup()
    if strip.bottom == 4000:
        redraw(layout, (8, 0), lambda metal: metal + db.Region(strip))
    else:
        redraw(layout, (8, 0), lambda metal: metal - db.Region(strip))
    problems = problems_of(kit.measure(table, layout, site))
    assert set(problems) == {"rail_width", "rail_center"}


# command line

def test_command_line_on_the_real_kit(capsys):
    assert kit.main([]) == 0
    out = capsys.readouterr().out
    for name in kit.FIGURES:
        assert re.search(rf"^{name} .* ok$", out, re.M)
    assert f"{len(kit.FIGURES)} figures agree, 0 disagree" in out


def test_command_line_fails_on_a_disagreement(tmp_path, capsys):
    assert kit.main(["--table", str(shifted_table(tmp_path, "rail_width", GRID))]) == 1
    assert "1 disagree" in capsys.readouterr().out


def test_command_line_fails_on_a_missing_gds(tmp_path, capsys):
    assert kit.main(["--gds", str(tmp_path / "sg13g2_stdcell.gds")]) == 2
    assert "not found" in capsys.readouterr().err


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit.main([]) == 2
