# twin, attempt 3
