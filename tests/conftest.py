import sys
from pathlib import Path

# project root, so the tests import seine_drive from any working directory
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
