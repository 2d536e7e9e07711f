# example, attempt 1

The change of attempt 1.
