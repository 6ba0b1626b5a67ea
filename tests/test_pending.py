from pathlib import Path

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def rows():
    text = PENDING.read_text()
    return [line.split(None, 1) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def test_rows_name_exact_items():
    wild = [row[0] for row in rows() if "*" in row[0]]
    assert not wild, f"wildcard rows absorb new failures: {wild}"


def test_every_row_has_a_reason():
    bare = [row[0] for row in rows() if len(row) < 2 or len(row[1].split()) < 3]
    assert not bare


def test_open_checks_are_tool_rows():
    # drc, lvs, pex and lef failures may stand open only where signoff itself can't judge
    for key, reason in rows():
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] in {"drc", "lvs", "pex", "lef"}:
            assert reason.startswith("tool:"), key
