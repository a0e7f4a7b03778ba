# --------------------------------------------------------------------------
# __main__.py    python3 -m cacboost runs the command line
# --------------------------------------------------------------------------

import sys

from cacboost.cli import main

sys.exit(main())
