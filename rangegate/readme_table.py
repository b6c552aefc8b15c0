# ----------------------------------------------------------------
# readme_table.py
# Results rows of the README from a sign-off run
# ----------------------------------------------------------------
"""python3 -m rangegate.readme_table SPEC_FOLDER prints the README's result rows."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def row_names():
    """Names of the [[spec]] rows in the order that the sign-off table lists them."""
    config = tomllib.loads((ROOT / "signoff/rangegate.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return [row["name"] for row in limits.get("spec", []) + config.get("spec", [])]


def rows(table_md):
    lines = [line for line in Path(table_md).read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    out = []
    for line in lines[2:]:
        cells = dict(zip(header, [cell.strip() for cell in line.strip("|").split("|")]))
        out.append(cells)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    spec = Path(argv[0])
    names = row_names()
    table = rows(spec / "table.md")
    if len(names) != len(table):
        print(f"readme_table: {len(table)} table rows against {len(names)} rows in the configuration",
              file=sys.stderr)
        return 1
    for name, row in zip(names, table):
        worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "not measured"
        print(f"| {name} | {row['Limit']} | {worst} | {row['Where'] or '-'} | {row['Status']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
