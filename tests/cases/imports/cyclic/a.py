# Test case of the import-cycle test (tests/test_imports.py): a imports b, b imports c, c imports a.
from . import b

WIDTH = b.HEIGHT
