"""Cell layout build"""

import sys
from pathlib import Path

from ahv.cells import GENERATORS


def main(arguments):
    if not arguments:
        print("usage: python -m ahv.cells OUT_DIR [CELL ...]", file=sys.stderr)
        return 2
    out = Path(arguments[0])
    out.mkdir(parents=True, exist_ok=True)
    names = arguments[1:] or list(GENERATORS)
    for name in names:
        if name not in GENERATORS:
            print(f"no generator for cell {name}", file=sys.stderr)
            return 1
        print(f"drawing {name}")
        GENERATORS[name]().write(out / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
