"""Install the Python packages Lucor imports that this interpreter lacks."""
import importlib.util
import subprocess
import sys

# import name -> package name on PyPI (requirements.txt)
PACKAGES = {"numpy": "numpy", "scipy": "scipy", "pandas": "pandas", "matplotlib": "matplotlib",
            "liberty": "liberty-parser", "pytest": "pytest"}

missing = [pkg for mod, pkg in PACKAGES.items() if importlib.util.find_spec(mod) is None]
if missing:
    print(f"installing {' '.join(missing)}", flush=True)
    subprocess.check_call([sys.executable, "-m", "pip", "install", "-q", *missing])
