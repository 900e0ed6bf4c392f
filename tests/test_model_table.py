import json
from pathlib import Path

import pytest

from model import table

CASE = Path(__file__).resolve().parent / "cases" / "model_parameters.json"


def doc_with_markers(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text(f"# Datasheet\n\nbefore\n{table.START}\nold\n{table.END}\nafter\n")
    return doc


def cell(text, name):
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip("|").split("|")]
        for key, value in zip(parts[::2], parts[1::2]):
            if key == name:
                return value
    raise AssertionError(f"no {name} in the table")


def test_the_table_gives_the_record_in_its_units(tmp_path):
    doc = doc_with_markers(tmp_path)
    assert table.main(["--doc", str(doc), "--run", str(CASE)]) == 0
    text = doc.read_text()
    assert cell(text, "gm") == "220 nS"
    assert cell(text, "C2") == "220 fF"
    assert cell(text, "C1") == "2.80 pF"
    assert cell(text, "cm_amp") == "37.0 fF"
    assert cell(text, "cm_fb") == "-0.90 fF"
    # (2.8 + 0.22 + 0.34) / 0.22
    assert cell(text, "A' = (C1 + C2 + Clead)/C2") == "15.3"
    assert text.startswith("# Datasheet\n\nbefore\n") and text.endswith("after\n")
    assert "old" not in text


def test_c1_and_c2_are_not_swapped(tmp_path):
    run = changed_record(tmp_path, c1=3.3e-12, c2=0.25e-12)
    doc = doc_with_markers(tmp_path)
    assert table.main(["--doc", str(doc), "--run", str(run)]) == 0
    text = doc.read_text()
    assert cell(text, "C1") == "3.30 pF"
    assert cell(text, "C2") == "250 fF"
    assert cell(text, "A' = (C1 + C2 + Clead)/C2") == "15.6"


def test_a_missing_record_fails(tmp_path):
    doc = doc_with_markers(tmp_path)
    assert table.main(["--doc", str(doc), "--run", str(tmp_path / "none.json")]) == 1
    assert "old" in doc.read_text()


def changed_record(tmp_path, drop=(), **changes):
    """The case record with fields dropped or changed, written to tmp_path."""
    record = json.loads(CASE.read_text())
    for name in drop:
        del record[name]
    record.update(changes)
    run = tmp_path / "parameters.json"
    run.write_text(json.dumps(record))
    return run


def test_a_record_without_a_field_fails(tmp_path):
    with pytest.raises(table.TableError, match="cm_el"):
        table.read(changed_record(tmp_path, drop=["cm_el"]))


def test_a_garbled_record_fails(tmp_path):
    run = tmp_path / "parameters.json"
    run.write_text(CASE.read_text()[:-40])
    with pytest.raises(table.TableError, match="not JSON"):
        table.read(run)


def test_a_negative_capacitor_fails(tmp_path):
    with pytest.raises(table.TableError, match="c2"):
        table.read(changed_record(tmp_path, c2=-2e-13))


def test_a_document_without_markers_fails(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("# Datasheet\n")
    assert table.main(["--doc", str(doc), "--run", str(CASE)]) == 1
