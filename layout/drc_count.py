import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

if len(sys.argv) != 3:
    sys.exit("usage: drc_count.py REPORT.lyrdb TOPCELL")
report, top = sys.argv[1:]
try:
    root = ElementTree.parse(report).getroot()
except (OSError, ElementTree.ParseError) as error:
    sys.exit(f"no readable DRC report: {error}")
if root.findtext("top-cell") != top or root.find("categories") is None or root.find("items") is None:
    sys.exit(f"{report} is no DRC report on {top}")

rules = len(root.findall(".//categories/category"))
found = Counter(item.findtext("category", "").strip("'\"") for item in root.iterfind("items/item"))
for rule, count in sorted(found.items()):
    print(f"{rule}: {count}")
print(f"{top}: {sum(found.values())} DRC violations over {rules} rules")
sys.exit(1 if found or not rules else 0)
