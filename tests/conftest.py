import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def real_build(tmp_path_factory):
    """The project's own build, drawn once into a temporary folder."""
    build = tmp_path_factory.mktemp("real") / "build"
    subprocess.run([sys.executable, "-m", "tarps.build", "--build", str(build)], cwd=ROOT, check=True,
                   capture_output=True)
    return build
