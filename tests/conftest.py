import sys
from pathlib import Path

# The tests import haalf from this checkout, which is never installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
