# Pending list rules

import re
from pathlib import Path

import pytest

from crossings.pending import PendingError, read_rows, violations

ROOT = Path(__file__).resolve().parent.parent


def rows_of(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_rows(path)


def test_project_list_is_allowed():
    print("the project's own pending list breaks no rule")
    assert violations(read_rows(ROOT / "signoff" / "pending")) == []


def test_accuracy_rows_are_refused(tmp_path):
    print("rows on arcs or reference, tool rows included, are refused")
    rows = rows_of(tmp_path, "sky130:arcs:x/delay/A-Y/rise  tool: something\n"
                             "sg13g2:reference:typ  25% missed\n"
                             "sky130:liberty:tt_100C_1v80/present  not built\n")
    found = violations(rows)
    assert len(found) == 2 and "arcs" in found[0] and "reference" in found[1]


def test_own_rows_must_end_in_present(tmp_path):
    print("an own row just past the rule (/presents) is refused")
    rows = rows_of(tmp_path, "crossings:store:a/present  fine\n"
                             "crossings:store:a/presents  not fine\n"
                             "crossings:solver:b  not fine\n")
    found = violations(rows)
    assert len(found) == 2


def test_garbled_and_missing_lists_fail(tmp_path):
    print("a row without a reason, a key without a check, and no file, fail")
    with pytest.raises(PendingError):
        rows_of(tmp_path, "crossings:store:a/present\n")
    with pytest.raises(PendingError):
        rows_of(tmp_path, "crossings  no check here\n")
    with pytest.raises(PendingError):
        read_rows(tmp_path / "absent")


def test_byte_order_mark_ahead_of_a_row_fails(tmp_path):
    print("an own row behind a byte-order mark, and one behind a zero-width space, fail")
    for mark, name in (("\ufeff", "U+FEFF"), ("\u200b", "U+200B")):
        path = tmp_path / "pending"
        path.write_text("# rows\n" + mark + "crossings:solver:b  not built\n", encoding="utf-8")
        with pytest.raises(PendingError, match=re.escape(f"{path}:2: ") + ".*" + re.escape(name)):
            read_rows(path)


def test_byte_order_mark_through_the_command(tmp_path, capsys):
    print("python -m crossings pending on a list whose first row starts with a byte-order mark")
    from crossings.__main__ import main

    path = tmp_path / "pending"
    path.write_bytes(b"\xef\xbb\xbfcrossings:solver:b  not built\n")
    assert main(["pending", str(path)]) == 1
    error = capsys.readouterr().err
    assert f"{path}:1" in error and "U+FEFF" in error
