import json
import re

import pytest

from wuvote.generator import template


def test_recorded_template_loads():
    grid = template.load()
    assert grid.height > 0 and grid.rows


def test_missing_record(tmp_path):
    path = tmp_path / "nokit.json"
    message = f"no template record at {re.escape(str(path))}"
    with pytest.raises(template.TemplateError, match=message):
        template.load(path)


def test_record_that_is_not_json(tmp_path):
    path = tmp_path / "sg13g2.json"
    path.write_text(template.RECORD.read_text()[:200])
    with pytest.raises(template.TemplateError, match="sg13g2.json is not JSON"):
        template.load(path)


def test_record_without_rails(tmp_path):
    record = json.loads(template.RECORD.read_text())
    del record["rails"]
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(record))
    with pytest.raises(template.TemplateError, match="sg13g2.json lacks 'rails'"):
        template.load(path)


def outer_activ(grid):
    return grid.edge - grid.cont_activ - grid.cont // 2


def test_outer_diffusion_keeps_implant_and_well_enclosures():
    # an untied P diffusion at the edge of a cell whose width is a whole number of sites
    # (wv_filtw1_1 at 15) failed pSD.c by 5 nm with the edge taken from Act.b alone
    grid = template.load()
    assert outer_activ(grid) + grid.psd_overhang >= grid.rules["pSD_c"]
    assert outer_activ(grid) + grid.nwell_overhang >= grid.rules["NW_c"]
    assert 2 * outer_activ(grid) >= grid.rules["Act_b"]


def test_edge_follows_a_wider_implant_rule(tmp_path):
    record = json.loads(template.RECORD.read_text())
    record["rules"]["pSD_c"] = 0.25
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(record))
    grid = template.load(path)
    assert outer_activ(grid) + grid.psd_overhang == 250
