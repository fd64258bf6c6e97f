import sys

from arctrim.cli import main

sys.exit(main())
