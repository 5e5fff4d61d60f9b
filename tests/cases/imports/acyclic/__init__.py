# Test case of the import-cycle test (tests/test_imports.py): no cycle. The package imports a, and a imports the
# submodule b, not the package, so a reader that took `from . import b` for the package would see a false cycle.
from .a import run
