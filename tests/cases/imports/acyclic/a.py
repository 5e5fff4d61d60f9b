# Test case of the import-cycle test (tests/test_imports.py): a imports the submodule b.
from . import b


def run():
    return b.LIMIT
