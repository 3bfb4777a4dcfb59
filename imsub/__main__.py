"""Run imsub as a module."""

import sys

from imsub.cli import main

sys.exit(main())
