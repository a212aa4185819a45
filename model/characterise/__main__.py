"""`python3 -m model.characterise ...`: the characterisation's command line (cli.main)."""

import sys

from .cli import main

sys.exit(main())
