# =============================================================================
# __main__.py : python3 -m lumphase.loop
# =============================================================================
import sys

from lumphase.loop.bench import main

sys.exit(main())
