# Test case of the private-name test (tests/test_imports.py): b takes two of a's underscore names, one by import
# and one as an attribute; a dunder attribute is not private.
from . import a
from .a import _helper

NAME = a.__name__


def limit():
    return _helper() + a._limit
