import sys

from adpole.cli import main

sys.exit(main())
