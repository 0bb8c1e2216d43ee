# KLayout application entry: `klayout -e -rm src/lugate/klayout_macro.py` (see `make klayout`)
# registers the lugate library so its PCells appear in the library browser.
import os
import sys

here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if here not in sys.path:
    sys.path.insert(0, here)
import lugate  # noqa: E402,F401  (registers the library on import)
