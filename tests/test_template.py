import importlib.util
import json
import os
import shutil
from pathlib import Path

import pytest

from fithel import template

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

source = importlib.util.spec_from_file_location("derive", ROOT / "template" / "derive.py")
derive = importlib.util.module_from_spec(source)
source.loader.exec_module(derive)

# rule values of the kit for the hand calculation of the contacted pitch, in nm
GATE_LENGTH = 130  # Gat.a
CONTACT_TO_GATE_SPACE = 110  # Cnt.f
CONTACT_SIZE = 160  # Cnt.a
CONTACT_GRID = 60
GATE_GRID = 120


def run(monkeypatch, capsys, root, output):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(root))
    code = derive.main(["derive.py", str(output)])
    return code, capsys.readouterr()


def fails(monkeypatch, capsys, root, tmp_path):
    output = tmp_path / "t.toml"
    code, captured = run(monkeypatch, capsys, root, output)
    assert code != 0
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith("fithel: template: ")
    assert not output.exists()
    assert not list(tmp_path.rglob("*.partial"))
    return captured.err


@pytest.fixture
def kit(tmp_path):
    root = tmp_path / "pdk"
    for relative in (derive.RULES, derive.TECH_LEF, derive.LAYER_PROPERTIES):
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(KIT / relative, root / relative)
    return root


def test_committed_template_is_fresh(monkeypatch, capsys, tmp_path):
    output = tmp_path / "t.toml"
    code, captured = run(monkeypatch, capsys, KIT, output)
    assert code == 0, captured.err
    assert output.read_text() == (ROOT / "template" / "fithel11t.toml").read_text()


def test_contacted_pitch_by_hand():
    rules = json.loads((KIT / derive.RULES).read_text())["techParams"]
    assert (rules["Gat_a"], rules["Cnt_f"], rules["Cnt_a"]) == (0.13, 0.11, 0.16)

    # contact centre to gate centre: 0.065 + 0.11 + 0.08 um
    to_gate = GATE_LENGTH // 2 + CONTACT_TO_GATE_SPACE + CONTACT_SIZE // 2
    assert to_gate == 255
    assert 2 * to_gate == 510

    # each half rounds up to the contact grid
    half = -(-to_gate // CONTACT_GRID) * CONTACT_GRID
    assert half == 300
    assert 2 * half == 600

    loaded = template.load()
    assert loaded.grid_contact == CONTACT_GRID
    assert loaded.grid_gate == GATE_GRID
    assert loaded.device_contact_to_gate == to_gate
    assert loaded.pitch_contacted == 600

    # one gate grid step less puts the contact 0.24 um from a gate
    smaller = 600 - GATE_GRID
    assert smaller == 480
    assert smaller // 2 == 240 < to_gate

def test_unset_kit_root(monkeypatch, capsys, tmp_path):
    message = fails(monkeypatch, capsys, None, tmp_path)
    assert "PDK_ROOT" in message


def test_absent_kit(monkeypatch, capsys, tmp_path):
    message = fails(monkeypatch, capsys, tmp_path / "nokit", tmp_path)
    assert str(tmp_path / "nokit" / derive.RULES) in message


def test_garbled_rules(monkeypatch, capsys, tmp_path, kit):
    (kit / derive.RULES).write_text('{"techParams": {"grid": 0.005,')
    message = fails(monkeypatch, capsys, kit, tmp_path)
    assert str(kit / derive.RULES) in message


def test_rules_not_text(monkeypatch, capsys, tmp_path, kit):
    (kit / derive.RULES).write_bytes(b"\xff\xfe{")
    message = fails(monkeypatch, capsys, kit, tmp_path)
    assert str(kit / derive.RULES) in message


def test_unreadable_rules(monkeypatch, capsys, tmp_path, kit):
    # tests run as root, who reads any file whatever its mode, so a folder stands in for the file
    (kit / derive.RULES).unlink()
    (kit / derive.RULES).mkdir()
    message = fails(monkeypatch, capsys, kit, tmp_path)
    assert str(kit / derive.RULES) in message


def test_missing_rule(monkeypatch, capsys, tmp_path, kit):
    data = json.loads((kit / derive.RULES).read_text())
    del data["techParams"]["Cnt_f"]
    (kit / derive.RULES).write_text(json.dumps(data))
    message = fails(monkeypatch, capsys, kit, tmp_path)
    assert "Cnt_f" in message
