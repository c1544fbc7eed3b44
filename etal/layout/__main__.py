import sys

from etal.layout.cell import main

sys.exit(main())
