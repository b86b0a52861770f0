# DRC report reader tests
import pytest

from bucketvernier.drcreport import ReportError, main, violations

CLEAN = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories/><cells/><items>
</items></report-database>"""

DIRTY = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories/><cells/><items>
<item><tags/><category>'pSD.a'</category><cell>column</cell></item>
<item><tags/><category>'pSD.a'</category><cell>column</cell></item>
<item><tags/><category>Act.b</category><cell>column</cell></item>
</items></report-database>"""


def test_clean_report_has_no_violation():
    print("drcreport: clean report")
    assert sum(violations(CLEAN).values()) == 0


def test_items_counted_by_rule():
    print("drcreport: three items on two rules")
    assert violations(DIRTY) == {"pSD.a": 2, "Act.b": 1}


def test_one_item_fails(tmp_path):
    path = tmp_path / "one.lyrdb"
    path.write_text(DIRTY.replace("<item><tags/><category>'pSD.a'</category><cell>column</cell></item>\n", "", 2).replace(
        "<item><tags/><category>'pSD.a'</category><cell>column</cell></item>", ""))
    assert sum(violations(path.read_text()).values()) == 1
    assert main([str(path)]) == 1


def test_clean_file_passes(tmp_path):
    path = tmp_path / "clean.lyrdb"
    path.write_text(CLEAN)
    assert main([str(path)]) == 0


@pytest.mark.parametrize("text", ["<report-database><items>", "<other/>", "<report-database/>",
                                  "<report-database><items><item><tags/></item></items></report-database>"])
def test_garbled_report_fails(text):
    print("drcreport: garbled report")
    with pytest.raises(ReportError):
        violations(text)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.lyrdb")]) == 1


def test_no_report_fails():
    assert main([]) == 1
