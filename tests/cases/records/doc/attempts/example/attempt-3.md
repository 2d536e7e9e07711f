# example, attempt 3

The change of attempt 3.
