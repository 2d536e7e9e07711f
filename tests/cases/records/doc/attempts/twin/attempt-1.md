# twin

the same text
