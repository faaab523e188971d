import sys

from jolk.cli import main

sys.exit(main())
