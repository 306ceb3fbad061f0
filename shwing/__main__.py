import sys
from shwing.cli import main

sys.exit(main())
