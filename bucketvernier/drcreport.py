# DRC report reader
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path


class ReportError(ValueError):
    pass


def violations(text):
    """Count the items of a KLayout report database by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable report: {error}") from error
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError("not a KLayout report database")
    found = Counter()
    for item in root.find("items"):
        category = item.findtext("category")
        if category is None:
            raise ReportError("an item has no rule")
        found[category.strip("'")] += 1
    return found


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("drcreport: no report given", file=sys.stderr)
        return 1
    status = 0
    for path in paths:
        try:
            found = violations(Path(path).read_text())
        except (OSError, ReportError) as error:
            print(f"drcreport: {path}: {error}", file=sys.stderr)
            status = 1
            continue
        total = sum(found.values())
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(found.items()))
        print(f"drcreport: {path}: {total} violations" + (f" ({rules})" if rules else ""))
        if total:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
