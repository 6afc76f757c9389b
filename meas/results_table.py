"""Results table for the README from the sign-off reports: one line a row, its verdict and signoff's own text."""
import json
import sys
import tomllib
from pathlib import Path

# VIEWS
# Which cells each configuration simulates from an extracted layout; the rest run as schematics.
def views(config):
    cfg = tomllib.loads(Path(config).read_text())
    lib = cfg.get("library", {})
    drawn = lib.get("cells", []) if "layout" in lib else []
    drawn += [c["name"] for c in cfg.get("cell", []) if "layout" in c]
    return ", ".join(drawn) + " extracted" if drawn else "schematic"


def table(config, report):
    rep = json.loads(Path(report).read_text())
    spec = rep["checks"].get("spec")
    if spec is None:
        sys.exit(f"{report}: no spec section")
    out = [f"**{rep['name']}** ({views(config)}; verdict {rep['verdict']})", "",
           "| row | verdict | worst value (limit) at its corner; range |", "|---|---|---|"]
    for item in spec["items"]:
        if item["name"] == "corners":
            continue
        out.append(f"| {item['name']} | {item['status']} | {item['text']} |")
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) < 3 or len(sys.argv) % 2 == 0:
        sys.exit("usage: results_table.py CONFIG REPORT [CONFIG REPORT ...]")
    pairs = zip(sys.argv[1::2], sys.argv[2::2])
    print("\n\n".join(table(c, r) for c, r in pairs))
