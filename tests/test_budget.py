import json
import os

import pytest

from wuvote.studies import budget

CONFIG = """include = "signoff/wuvote.limits.toml"
[[fault]]
name = "cut_a"
patch = "tests/faults/cut_a.patch"
[[fault]]
name = "cut_b"
patch = "tests/faults/cut_b.patch"
"""


def run_folder(tmp_path, seconds=128.1, logs=None):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"checks": {"faults": {"status": "pass", "seconds": seconds}}}))
    logs = logs or {"cut_a": "wv_a: 7 sites, 12.7008 um2, mirror OPTIMAL, 4 attempts, 48.6 s\n",
                    "cut_b": "listed miss nothing\nwv_b: 11 sites, 19.9584 um2, nstage OPTIMAL, 5 attempts, 20 s\n"}
    for number, (name, text) in enumerate(logs.items()):
        fault = folder / "faults" / name
        fault.mkdir(parents=True)
        (fault / "patch.log").write_text("patching\n")
        (fault / "build.log").write_text(text)
        os.utime(fault / "patch.log", (1000, 1000))
        os.utime(fault / "build.log", (1000 + 30 * (number + 1), 1000 + 30 * (number + 1)))
    config = tmp_path / "wuvote.toml"
    config.write_text(CONFIG)
    return folder, config


def test_each_fault_build_timed(tmp_path, capsys):
    folder, config = run_folder(tmp_path)
    assert budget.main(["faults", str(folder), "--config", str(config)]) == 0
    out = capsys.readouterr().out
    assert "fault cut_a: rebuilt wv_a in 30 s, 48.6 CPU-s" in out
    assert "fault cut_b: rebuilt wv_b in 60 s, 20.0 CPU-s" in out
    assert "fault builds   90 s    1.1 core-min" in out
    assert "inside signoff; its faults check took 128 s" in out


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "report.json").unlink(), "does not exist"),
    (lambda folder: (folder / "report.json").write_text("{ not json"), "garbled"),
    (lambda folder: (folder / "report.json").write_text('{"checks": {"lvs": {"seconds": 3}}}'), "no timed faults check"),
    (lambda folder: (folder / "faults" / "cut_b" / "build.log").unlink(), "does not exist"),
    (lambda folder: (folder / "faults" / "cut_b" / "build.log").write_text("FAIL wv_b: no order routes\n"),
     "holds 0 build lines"),
    (lambda folder: (folder / "faults" / "cut_a" / "build.log").write_text(
        "wv_a: 7 sites, 1 um2, 4 attempts, 1 s\nwv_a: 7 sites, 1 um2, 4 attempts, 2 s\n"), "holds 2 build lines"),
    (lambda folder: (folder / "faults" / "cut_a" / "patch.log").unlink(), "no patch log"),
])
def test_missing_or_garbled_record_fails(tmp_path, capsys, damage, message):
    folder, config = run_folder(tmp_path)
    damage(folder)
    assert budget.main(["faults", str(folder), "--config", str(config)]) == 1
    assert message in capsys.readouterr().err


def test_configuration_without_faults_fails(tmp_path, capsys):
    folder, config = run_folder(tmp_path)
    config.write_text('include = "signoff/wuvote.limits.toml"\n')
    assert budget.main(["faults", str(folder), "--config", str(config)]) == 1
    assert "no named [[fault]] entries" in capsys.readouterr().err
