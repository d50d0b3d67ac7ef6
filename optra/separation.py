"""Replica separation command"""

import sys

from .layout.separation import main

if __name__ == "__main__":
    sys.exit(main())
