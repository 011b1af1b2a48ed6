import sys

from lumphase.model.bench import main

sys.exit(main())
