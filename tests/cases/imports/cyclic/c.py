# Test case of the import-cycle test (tests/test_imports.py): c closes the cycle from inside a function, with an
# absolute import, as a lazy import to dodge a cycle would.
LIMIT = 1


def width():
    import cyclic.a

    return cyclic.a.WIDTH
