# Layout check command line

import argparse
import sys
import traceback
from pathlib import Path

from belcell.checks.layout.cells import check_cell
from belcell.checks.layout.configuration import SHIPPED, load_config
from belcell.checks.layout.results import Result
from belcell.checks.layout.tracing import ConfigError


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m belcell.checks.layout",
        description="Check matched-group centroids, dummy rows and rings, and guard-ring closure in GDS.")
    parser.add_argument("--config", default=str(SHIPPED))
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    args = parser.parse_args(argv)

    # Load the config and pick the cells
    try:
        cells = load_config(args.config)
    except ConfigError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2
    by_name = {cell["name"]: cell for cell in cells}
    unknown = [name for name in args.cells if name not in by_name]
    if unknown:
        print(f"layout check: cell {', '.join(unknown)} is not in {args.config}", file=sys.stderr)
        return 2

    # Check each cell and count its items
    passed = failed = 0
    for name in args.cells or list(by_name):
        try:
            results = check_cell(Path(args.gds_dir) / f"{name}.gds", by_name[name])
        except ConfigError as error:
            print(f"layout check: {error}", file=sys.stderr)
            return 2
        except Exception as error:
            traceback.print_exc()
            results = [Result("cell", name, None, False, f"check crashed: {error!r}")]
        for result in results:
            print(result.line(), flush=True)
            passed += result.passed
            failed += not result.passed
    print(f"layout check: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
