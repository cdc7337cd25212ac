import sys
from pathlib import Path

# The project's root on the path, so that tests import the package as the benches do.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
