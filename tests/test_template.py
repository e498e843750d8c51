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
