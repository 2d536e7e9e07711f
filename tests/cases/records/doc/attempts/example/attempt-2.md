# example, attempt 2

The change of attempt 2.
