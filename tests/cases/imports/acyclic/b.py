# Test case of the import-cycle test (tests/test_imports.py): b imports nothing of the package.
LIMIT = 1
