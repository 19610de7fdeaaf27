import sys

from atsyn.cli import main

sys.exit(main())
