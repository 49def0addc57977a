"""Writes the RLD integrator's sizing table and study tables: python -m bhiko.sizing [TABLE [DOC]]."""

import sys
from pathlib import Path

from bhiko.sizing import report, study
from bhiko.spec import ROOT

TABLE = ROOT / "blocks" / "rld_integrator" / "sizing.toml"
DOC = ROOT / "doc" / "sizing_tables.rst"


def main(argv):
    table = Path(argv[1]) if len(argv) > 1 else TABLE
    doc = Path(argv[2]) if len(argv) > 2 else DOC
    result = study.run()
    table.parent.mkdir(parents=True, exist_ok=True)
    doc.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(report.toml(result))
    doc.write_text(report.rst(result))
    print(report.rst(result))

    failed = [check for check in result.checks if check.gates and not check.passed]
    for check in result.checks:
        if not check.passed:
            print(f"sizing: {'FAIL' if check.gates else 'printed'}: {check.name}: {check.text}", file=sys.stderr)
    print(f"sizing: wrote {table} and {doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
