#!/usr/bin/env python3
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path


def count(run_dir):
    run_dir = Path(run_dir)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise RuntimeError(f"{run_dir}: expected one *_full.lyrdb report, found {len(reports)}")
    logs = sorted(run_dir.glob("*_maximal.log"))
    if not logs or not any("run for maximum ruleSet completed" in log.read_text(errors="replace") for log in logs):
        raise RuntimeError(f"{run_dir}: the DRC log does not say that the run completed")

    try:
        root = ElementTree.parse(reports[0]).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"{reports[0]}: unreadable report ({error})") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise RuntimeError(f"{reports[0]}: not a KLayout report database")

    # rule names come quoted in the item's category field
    rules = Counter()
    for item in root.find("items").findall("item"):
        category = item.findtext("category", default="").strip().strip("'")
        if not category:
            raise RuntimeError(f"{reports[0]}: an item has no rule")
        rules[category] += 1
    return root.findtext("top-cell", default=""), rules


def main(arguments):
    if len(arguments) != 1:
        print("usage: drc_count.py RUN_DIR", file=sys.stderr)
        return 2
    try:
        top, rules = count(arguments[0])
    except (OSError, RuntimeError) as error:
        print(f"drc_count: {error}", file=sys.stderr)
        return 1
    total = sum(rules.values())
    for rule, number in sorted(rules.items()):
        print(f"{top}: {rule} {number}")
    print(f"{top}: {total} DRC errors")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
