# Test case of the private-name test (tests/test_imports.py): a's own underscore names, used by a itself.
_limit = 1


def _helper():
    return _limit
