name broken
bits 10 fs
