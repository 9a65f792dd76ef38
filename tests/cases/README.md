# Test inputs

The tests in tests/ write their synthetic records here when they run, so the folder is empty in git.
