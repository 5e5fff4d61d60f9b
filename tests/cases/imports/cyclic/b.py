# Test case of the import-cycle test (tests/test_imports.py): the middle of the cycle a -> b -> c -> a.
from .c import LIMIT

HEIGHT = 2 * LIMIT
