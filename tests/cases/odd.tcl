# test case: a target with an odd number of words
name broken
bits 10 fs
