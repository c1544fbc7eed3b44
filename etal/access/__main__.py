import sys

from etal.access.gate import main

sys.exit(main())
