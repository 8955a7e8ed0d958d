"""Bench script entry"""

import sys

from .record import RecordError


def run(main, name, errors=()):
    """Run a bench script's main, turning a measurement failure into exit 1."""
    try:
        main()
    except (RecordError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
