"""Generator of README's results table from a signoff report (report.json).

    python3 docs/results.py build/signoff/adc/report.json > build/results.md

One line a row of the specification: the row, its limit and source as signoff/adc.limits.toml
states them, signoff's own verdict text (figure, limit, corner) and, for an unmet row, the reason
that signoff/pending gives. Fails on a report that has no spec check or no items.
"""
import json
import sys
import tomllib


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        report = json.load(f)
    with open("signoff/adc.limits.toml", "rb") as f:
        limits = {s["name"]: s for s in tomllib.load(f)["spec"]}
    spec = report.get("checks", {}).get("spec")
    if not spec or not spec.get("items"):
        sys.exit("results: the report has no spec items")
    print(f"Verdict of that run: **{report['verdict']}**.\n")
    print("| Row | Limit | Source | Result (signoff's words) | Status |")
    print("|---|---|---|---|---|")
    for item in spec["items"]:
        row = limits.get(item["name"], {})
        bound = []
        if "min" in row:
            bound.append(f">= {row['min']}")
        if "max" in row:
            bound.append(f"<= {row['max']}")
        limit = " and ".join(bound) + f" {row.get('unit', '')}".rstrip()
        source = "model" if row.get("about", "").startswith(("Model", "Stretch: model")) else \
            "logic" if row.get("about", "").startswith("Logic") else "transistors, schematic"
        status = item["status"]
        if item.get("pending"):
            status += f" (pending: {item['pending']})"
        if row.get("stretch"):
            status += ", stretch"
        text = item["text"].replace("|", "/")
        print(f"| {item['name']} | {limit} | {source} | {text} | {status} |")


if __name__ == "__main__":
    main()
