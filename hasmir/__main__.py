"""python -m hasmir runs the hasmir command."""

import sys

from .cli import main

sys.exit(main())
