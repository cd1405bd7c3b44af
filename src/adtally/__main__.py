"""adtally entry point"""

import sys

from adtally.cli import main

sys.exit(main())
