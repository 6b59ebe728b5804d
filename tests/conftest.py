# ---------------------------------------------------------------------------
# conftest.py  test paths
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
sys.path.insert(0, str(pathlib.Path(__file__).parent.parent))
# bench/model.py would hide the model package, so the bench folder comes last.
sys.path.append(str(pathlib.Path(__file__).parent.parent / "bench"))
